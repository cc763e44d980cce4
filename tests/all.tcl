# Runs every test file of tests/ in its own interpreter and sums the counts
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $folder *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no totals, so it counts as failed"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
