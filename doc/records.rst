Long records of the model
=========================

These records are too long for CI, so they run as ``make records`` on the
behavioural model at the typical corner, each after its own block
simulations of the extracted core (``model/records.toml``). The figures
below come from ``make records`` on commit fb408e9. Every record passed
what it was run for.

SNDR against amplitude
----------------------

A coherent sine in bins 13, 57 and 101 of 4096 (32, 139 and 247 kHz in
fast mode, a quarter of that in economy), from -60 to 0 dBFS, with the
noise estimate of the block runs.

============  ====  =========  =========  =========
mode          bin   -6 dBFS    -1 dBFS    0 dBFS
============  ====  =========  =========  =========
fast          13    66.1 dB    71.2 dB    71.2 dB
fast          57    66.2 dB    70.5 dB    71.9 dB
fast          101   66.0 dB    71.0 dB    71.1 dB
economy       13    66.5 dB    69.4 dB    72.6 dB
economy       57    65.8 dB    70.7 dB    70.4 dB
economy       101   66.1 dB    70.5 dB    71.7 dB
============  ====  =========  =========  =========

No sine up to 0 dBFS set off an overload reset. The plot is
``doc/sndr_amplitude.png``.

DC sweep to 0.98 FS
-------------------

DC inputs from -0.98 to +0.98 FS in steps of 0.02 FS, 300 cycles each, read
through the sinc3 of the specification, in both modes and for eight
mismatch samples, each with its own comparator offsets and OTA1 offset.
No input caused a reset in either mode (finding R1 of the design review).
The reading minus the input is flat over the range, and its level is the
sample's input offset: -0.28 to +0.40% FS in fast mode and -0.32 to
+0.43% FS in economy mode over the eight samples. The plot is
``doc/dc_transfer.png``.

Overload and recovery
---------------------

The input stays at 0.5 FS for 96 cycles, goes to 1.2 or 1.5 FS (and to the
negative levels) for 200 cycles, and returns to 0.5 FS for 300 cycles.

========  =========  ======  ==========================  =================
mode      overload   resets  resets after the overload   reading after it
========  =========  ======  ==========================  =================
fast      +1.2 FS    7       one, 4 cycles after         0.50000 FS
fast      -1.2 FS    7       one, 5 cycles after         -0.50000 FS
fast      +1.5 FS    10      none                        0.50003 FS
fast      -1.5 FS    10      none                        -0.49988 FS
economy   +1.2 FS    6       none                        0.50012 FS
economy   -1.2 FS    6       none                        -0.49997 FS
economy   +1.5 FS    10      none                        0.50003 FS
economy   -1.5 FS    10      none                        -0.49985 FS
========  =========  ======  ==========================  =================

Every overload set off resets while it lasted, and the loop read the
returned level within 0.015% FS afterwards (finding R8). At 1.2 FS in fast
mode the loop's state was still beyond the quantiser's reach when the input
came back, so one more reset followed a few cycles later.

Economy-mode DC step
--------------------

The DC step of the gain row, -0.5 and +0.5 FS, in both modes without
noise: the gain error reads -0.003% in fast mode and -0.015% in economy
mode. In transistors the power bench's economy run reads 0.3 FS within
0.001% FS (row ``economy_conversion``).
