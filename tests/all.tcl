set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set scratch [file join $root build tests]
file mkdir $scratch

# Each file's result is printed as it finishes, also when the output is a pipe.
fconfigure stdout -buffering line

set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $tests *.test]]
if {[llength $files] == 0} {
    puts "no test files in tests/"
    incr failed
}

# RUN EACH FILE
# Each file runs in its own interpreter, and its tcltest summary line is the
# count. A file that prints no summary has crashed and counts as one failure.
# A skipped test is counted as failed, because a check that did not run has
# not passed.
foreach file $files {
    set start [clock seconds]
    set command [list [info nameofexecutable] $file -tmpdir $scratch]
    if {[catch {exec {*}$command 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts $output
    puts "[file tail $file] finished in [expr {[clock seconds] - $start}] s"

    set summary [regexp -all -inline -line \
        {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $output]
    if {[llength $summary] == 0} {
        puts "[file tail $file]: no test summary, counted as one failure"
        incr failed
        continue
    }
    lassign [lrange $summary end-3 end] total file_passed file_skipped file_failed
    incr passed $file_passed
    incr failed [expr {$file_failed + $file_skipped}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
