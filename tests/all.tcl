package require Tcl 8.6
package require tcltest 2.5

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests]
file mkdir $scratch
tcltest::configure -testdir [file join $root tests] -tmpdir $scratch {*}$argv

# A test file that stops with an error reports no counts, so runAllTests
# lists it in its own testFileFailures, read here from the caller's frame.
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar 2 testFileFailures crashed
    if {$numTests(Failed) > 0 || [info exists crashed]} {
        set ::failed 1
    }
}

tcltest::runAllTests
exit $failed
