# Review trees through the y-parameter bench

source [file join [file dirname [info script]] helpers.tcl]

set trees {t109 t196 t277 t280}
set fixtures [file join $::home tests fixtures review]
set directory [file join [temporaryDirectory] review]
file delete -force $directory
file mkdir [file join $directory sp]

puts "review: writing the full netlists and the macromodels of [join $trees {, }]"
set spefs {}
foreach tree $trees {
    set spef [file join $fixtures $tree.spef]
    lappend spefs $spef
    ::reliq::netlist::write_sp [lindex [::reliq::spef::read $spef] 0] [file join $directory sp $tree.sp]
}
set macro [file join $directory macro]
::reliq::macromodel::write_all $macro [file join $macro run.done] $spefs 4

# the bench runs in a tclsh of its own, so that its printed figures can be read
puts "review: running the yparam bench on the four trees"
set script [file join $directory bench.tcl]
set channel [open $script w]
puts $channel [list lappend auto_path [file join $::home lib]]
puts $channel {package require reliq}
puts $channel "exit \[[list ::reliq::bench::yparam sky130hd -nets $trees -spice_dir [file join $directory sp] \
    -macro_dir $macro -dir [file join $directory run]]\]"
close $channel
set code [catch {exec [info nameofexecutable] $script 2>@1} output]
puts $output
set limit [::reliq::bench::spec_limit [file join $::home signoff sky130hd.limits.toml] macro_yparam_pct]

test review-bench-ran "the bench ran to its overall figure" -body {
    list $code [regexp -line {^macro_yparam_pct = \S+$} $output]
} -result {0 1}

foreach tree $trees {
    test review-$tree "review tree $tree meets the macro_yparam_pct limit in both comparisons" -body {
        set figures {}
        foreach kind {yparam terminated} {
            if {![regexp -line "^${kind}_${tree}_pct = (\\S+)$" $output -> value]} {
                error "the bench printed no ${kind}_${tree}_pct"
            }
            lappend figures [expr {$value <= $limit}]
        }
        set figures
    } -result {1 1}

    test review-$tree-counts "the bench prints both matrix-entry counts of $tree" -body {
        regexp -line "^$tree: matrix entries \\d+ in the full net and \\d+ in the macromodel, so .* takes the (full net|macromodel)$" $output
    } -result 1
}

finish
