# Model header tests

source [file join [file dirname [info script]] helpers.tcl]

set fixtures [file join $::home tests fixtures models]
proc kit_of {section} {
    dict create models [file join $::fixtures sections.lib] models_section $section
}

puts "header: RELIQ's own header against the one signoff gives a bench"

test same-files-as-signoff "the kit's own header includes the same model files as signoff's, in the same order" -body {
    cd $::home
    file delete -force [file join build header_probe]
    exec signoff sim tests/fixtures/signoff/header_probe.toml header 2>@1
    set channel [open [file join build header_probe header.spice] r]
    set theirs [::reliq::kit::included_files [read $channel]]
    close $channel
    set ours [::reliq::kit::included_files [::reliq::kit::model_header [::reliq::kit::load sky130hd]]]
    list [expr {[llength $ours] > 5}] [expr {$ours eq $theirs}]
} -result {1 1}

puts "header: sections of a model library"

test section-read "a section's lines are kept and its includes made absolute" -body {
    ::reliq::kit::model_header [kit_of good]
} -result ".param a=1\n.include [file join $fixtures sub one.spice]"

test section-missing "a section that is not in the file fails" -body {
    catch {::reliq::kit::model_header [kit_of nokit]} message
    set message
} -result "[file join $fixtures sections.lib]: no section .lib nokit"

test section-nested "a nested .lib fails with the file and line" -body {
    catch {::reliq::kit::model_header [kit_of nested]} message
    set message
} -result "[file join $fixtures sections.lib]:7: a nested .lib in section nested is not supported"

test section-absent-include "an include that does not exist fails with the file and line" -body {
    catch {::reliq::kit::model_header [kit_of missing]} message
    set message
} -result "[file join $fixtures sections.lib]:10: section missing includes [file join $fixtures sub absent.spice], which does not exist"

test section-open "a section without .endl fails" -body {
    catch {::reliq::kit::model_header [kit_of open]} message
    set message
} -result "[file join $fixtures sections.lib]: section open has no .endl"

finish
