# tcltest exits 0 whatever fails, so every file runs in its own tclsh and its summary
# line is counted here. a missing summary or a skipped test counts as a failure.

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "no .test files in $here"
    exit 1
}

set passed 0
set failed 0
foreach file $files {
    set name [file tail $file]
    set code [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {[regexp -line {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
        if {$code && $fail == 0} {
            puts "$name: exited abnormally"
            incr failed
        }
    } else {
        puts "$name: no summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
