# QA report

namespace eval ::reliq::report {
    variable columns {
        cell arc state input_edge output_edge net slew_ps pin role quantity
        truth_ps shipped_ps measured_ps arnoldi_ps prima_ps ceff_ff reference_ps
        total_ps table_ps load_ps bound_ps verdict apart
    }
    variable numbers {
        slew_ps truth_ps shipped_ps measured_ps arnoldi_ps prima_ps ceff_ff reference_ps
        total_ps table_ps load_ps bound_ps
    }

    # numbers that QA leaves empty where they do not exist: a calculator that was not run, a
    # C_eff outside the load index, or no usable reference
    variable optional {arnoldi_ps prima_ps ceff_ff reference_ps}
    variable choices {
        input_edge {rise fall}
        output_edge {rise fall}
        role {driver sink}
        quantity {delay slew}
        verdict {agree table load_model both undetermined}
    }
    variable verdicts {agree table load_model both undetermined}
    variable verdictTitles {agree table {load model} both undetermined}

    # bin edges in %, with an open bin below the first and one above the last
    variable edges {-50 -40 -30 -20 -10 0 10 20 30 40 50}

    # at most this many points apart are listed one by one
    variable apartLines 20
}

# read the points of a QA sweep
#
# Every row comes back as a dict of its columns, with the numbers as doubles, plus line (its
# line number) and, for a point not apart, error_pct (total_ps / truth_ps in %).
proc ::reliq::report::read_points {file} {
    variable columns
    variable numbers
    variable optional
    variable choices

    if {![file isfile $file]} {
        error "$file: no such file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # split lines, allowing CRLF and one final line end
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set lines [lmap line $lines {
        expr {[string index $line end] eq "\r" ? [string range $line 0 end-1] : $line}
    }]
    if {[llength $lines] == 0} {
        error "$file:1: no header line"
    }

    # map the header
    set header [split [lindex $lines 0] ,]
    set missing {}
    foreach name $columns {
        if {$name ni $header} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$file:1: the header has no column [join $missing {, }]"
    }
    set seen [dict create]
    foreach name $header {
        if {$name ni $columns} {
            error "$file:1: the header has an unknown column '$name'"
        }
        if {[dict exists $seen $name]} {
            error "$file:1: the header names the column $name twice"
        }
        dict set seen $name 1
    }

    # read the rows
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$file:$number: [llength $fields] fields, the header has [llength $header]"
        }
        set point [dict create line $number]
        foreach name $header value $fields {
            if {[string first \" $value] >= 0} {
                error "$file:$number: column $name holds a quote, which this reader does not take"
            }
            if {$name in $optional && $value eq ""} {
                dict set point $name ""
            } elseif {$name in $numbers} {
                dict set point $name [Number $file $number $name $value]
            } elseif {$name eq "apart"} {
                dict set point $name [string trim $value]
            } elseif {$value eq ""} {
                error "$file:$number: column $name is empty"
            } elseif {[dict exists $choices $name] && $value ni [dict get $choices $name]} {
                error "$file:$number: column $name holds '$value', not one of [join [dict get $choices $name] {, }]"
            } else {
                dict set point $name $value
            }
        }

        # relative total error of a counted point
        if {[dict get $point apart] eq ""} {
            set truth [dict get $point truth_ps]
            if {$truth == 0.0} {
                error "$file:$number: truth_ps is 0, so the point has no relative error"
            }
            dict set point error_pct [expr {100.0 * [dict get $point total_ps] / $truth}]
        }
        lappend points $point
    }
    if {[llength $points] == 0} {
        error "$file:2: the file holds no point"
    }
    return $points
}

# a decimal field as a double
#
# Tcl would take 010 as octal and 0x10 as hexadecimal, so the text must match a plain decimal
# before scan reads it.
proc ::reliq::report::Number {file number name text} {
    if {$text eq ""} {
        error "$file:$number: column $name is empty"
    }
    if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$file:$number: column $name holds '$text', which is no decimal number"
    }
    set value [scan $text %g]
    if {!(abs($value) < Inf)} {
        error "$file:$number: column $name holds '$text', which is out of range"
    }
    return $value
}

# the value of largest magnitude with its sign, and its tag
#
# Each item is {value tag}. A tie of magnitude keeps the positive value, and a full tie the
# first tag in dictionary order, so the pick never depends on the order of the rows.
proc ::reliq::report::worst {items} {
    if {[llength $items] == 0} {
        error "no value to take a worst of"
    }
    set best [lindex $items 0]
    foreach item [lrange $items 1 end] {
        lassign $item value tag
        lassign $best bestValue bestTag
        set first [lindex [lsort -dictionary [list $tag $bestTag]] 0]
        if {abs($value) > abs($bestValue)
                || (abs($value) == abs($bestValue) && $value > $bestValue)
                || ($value == $bestValue && $tag ne $bestTag && $first eq $tag)} {
            set best $item
        }
    }
    return $best
}

# the median of a list of numbers; an even count takes the mean of the middle two
proc ::reliq::report::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no value to take a median of"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# the histogram bin of an error in %
#
# Bin 0 holds everything below -50 % and the last bin everything from 50 % up. A value exactly
# on an edge goes to the bin above the edge, so -50 is in the first inner bin and 50 in the
# upper open bin.
proc ::reliq::report::bin {value} {
    variable edges
    set index 0
    foreach edge $edges {
        if {$value < $edge} {
            break
        }
        incr index
    }
    return $index
}

# the labels of the bins, lowest first
proc ::reliq::report::bin_labels {} {
    variable edges
    set labels [list "below [lindex $edges 0]"]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels "$low to $high"
    }
    lappend labels "[lindex $edges end] and above"
    return $labels
}

# the counts per bin of a list of errors
proc ::reliq::report::histogram {values} {
    variable edges
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        set index [bin $value]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return $counts
}

# a number to 3 significant figures, in plain notation
proc ::reliq::report::figure {value {sign ""}} {
    if {$value == 0.0} {
        return 0
    }
    set rounded [format %.2e $value]
    set exponent [scan [lindex [split $rounded e] 1] %d]
    set decimals [expr {max(0, 2 - $exponent)}]
    return [format %${sign}.${decimals}f [scan $rounded %g]]
}

# an error in % for a table cell, or a dash when the group has no counted point
proc ::reliq::report::Percent {values} {
    if {[llength $values] == 0} {
        return -
    }
    return [figure [median $values] +]
}

# the signed worst error in % for a table cell, or a dash
proc ::reliq::report::WorstPercent {items} {
    if {[llength $items] == 0} {
        return -
    }
    return [figure [lindex [worst $items] 0] +]
}

# text for a Markdown table cell
proc ::reliq::report::Cell {text} {
    string map {| \\|} $text
}

# code text for a Markdown table cell
proc ::reliq::report::Code {text} {
    return "`[Cell $text]`"
}

# verdict counts of a list of points, with the points apart last
proc ::reliq::report::Counts {points} {
    variable verdicts
    set counts [dict create]
    foreach verdict [concat $verdicts apart] {
        dict set counts $verdict 0
    }
    foreach point $points {
        if {[dict get $point apart] ne ""} {
            dict incr counts apart
        } else {
            dict incr counts [dict get $point verdict]
        }
    }
    return [dict values $counts]
}

# the relative errors of the counted points of a quantity and role ("" for every role)
proc ::reliq::report::Errors {points quantity {role ""}} {
    set values {}
    foreach point $points {
        if {[dict get $point apart] eq "" && [dict get $point quantity] eq $quantity
                && ($role eq "" || [dict get $point role] eq $role)} {
            lappend values [dict get $point error_pct]
        }
    }
    return $values
}

# the Markdown text of the report
proc ::reliq::report::markdown {kit points run} {
    variable verdictTitles
    variable apartLines

    set out {}
    lappend out "# QA of the shipped $kit tables on RC nets" ""
    lappend out "The points come from the run [Code $run]." ""
    lappend out "A point is one line of points.csv, the delay or the slew at one pin for one input slew. Every error is the total error of OpenSTA with the shipped Liberty against ngspice with the transistor cell into the full net, in % of the ngspice value. A worst is the error of largest magnitude with its sign, and a median is signed. The verdict counts cover every pin and quantity of a row. A point reported apart is counted only in the apart column and is listed at the end, and it enters no worst, median or histogram." ""

    # group the points by cell and by arc row
    set cells [dict create]
    foreach point $points {
        set key [list [dict get $point arc] [dict get $point state] [dict get $point output_edge]]
        dict lappend cells [dict get $point cell] $key $point
    }
    set cellNames [lsort -dictionary [dict keys $cells]]

    # write one arc table per cell
    set errorColumns {}
    foreach quantity {delay slew} {
        foreach role {driver sink} {
            lappend errorColumns $quantity $role
        }
    }
    set head {arc state output {worst net}}
    foreach {quantity role} $errorColumns {
        lappend head "$role $quantity worst" "$role $quantity median"
    }
    lappend head {*}$verdictTitles apart
    foreach cell $cellNames {
        lappend out "## Arcs of $cell" ""
        lappend out "| [join $head { | }] |"
        lappend out "|[string repeat ---| [llength $head]]"
        set rows [dict create]
        foreach {key point} [dict get $cells $cell] {
            dict lappend rows $key $point
        }
        foreach key [lsort -dictionary [dict keys $rows]] {
            set rowPoints [dict get $rows $key]
            lassign $key arc state edge
            set items {}
            foreach point $rowPoints {
                if {[dict get $point apart] eq ""} {
                    lappend items [list [dict get $point error_pct] [dict get $point net]]
                }
            }
            set worstNet [expr {[llength $items] ? [lindex [worst $items] 1] : "-"}]
            set fields [list [Cell $arc] [Code $state] $edge [Cell $worstNet]]
            foreach {quantity role} $errorColumns {
                set roleItems {}
                foreach point $rowPoints {
                    if {[dict get $point apart] eq "" && [dict get $point quantity] eq $quantity
                            && [dict get $point role] eq $role} {
                        lappend roleItems [list [dict get $point error_pct] [dict get $point net]]
                    }
                }
                lappend fields [WorstPercent $roleItems] [Percent [Errors $rowPoints $quantity $role]]
            }
            lappend fields {*}[Counts $rowPoints]
            lappend out "| [join $fields { | }] |"
        }
        lappend out ""
    }

    # write the summary per cell
    lappend out "## Cells" ""
    set head [list cell points {*}$verdictTitles apart {delay median} {slew median}]
    lappend out "| [join $head { | }] |"
    lappend out "|[string repeat ---| [llength $head]]"
    foreach cell $cellNames {
        set cellPoints [lmap {key point} [dict get $cells $cell] {set point}]
        set row [list [Cell $cell] [llength $cellPoints] {*}[Counts $cellPoints]]
        lappend row [Percent [Errors $cellPoints delay]] [Percent [Errors $cellPoints slew]]
        lappend out "| [join $row { | }] |"
    }
    lappend out ""

    # write the histograms
    lappend out "## Histograms" ""
    lappend out "The bins are 10 % wide. A value on a bin edge is counted in the bin above the edge." ""
    set labels [bin_labels]
    foreach quantity {delay slew} {
        set counts [histogram [Errors $points $quantity]]
        set largest [tcl::mathfunc::max {*}$counts]
        lappend out "### Relative total error of $quantity" ""
        lappend out "| error (%) | points | |" "|---|---|---|"
        foreach label $labels count $counts {
            set bar [string repeat # [expr {$largest > 0 ? int(ceil(40.0 * $count / $largest)) : 0}]]
            lappend out "| $label | $count | [expr {$bar eq "" ? "" : "`$bar`"}] |"
        }
        lappend out ""
    }

    # list the points apart
    lappend out "## Points reported apart" ""
    set apartPoints {}
    foreach point $points {
        if {[dict get $point apart] ne ""} {
            lappend apartPoints $point
        }
    }
    if {[llength $apartPoints] == 0} {
        lappend out "No point is reported apart."
    }
    foreach point [lrange $apartPoints 0 $apartLines-1] {
        set where [list [Code [dict get $point cell]] [Cell [dict get $point arc]] [Code [dict get $point state]] \
            "[dict get $point input_edge] to [dict get $point output_edge],"]
        lappend out "- [join $where { }] net [Cell [dict get $point net]], slew [figure [dict get $point slew_ps]] ps,\
            [dict get $point quantity] at [dict get $point pin]: [dict get $point apart]"
    }
    set rest [expr {[llength $apartPoints] - $apartLines}]
    if {$rest > 0} {
        lappend out "- and $rest more points."
    }
    return [join $out \n]\n
}

# the PNG terminal of the gnuplot on PATH
proc ::reliq::report::Terminal {} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH, so no histogram PNG can be drawn"
    }
    if {[catch {exec gnuplot -e "set terminal" </dev/null 2>@1} listing]} {
        error "gnuplot -e \"set terminal\" failed: $listing"
    }
    foreach terminal {pngcairo png} {
        if {[regexp -line "^\\s*$terminal\\s" $listing]} {
            return $terminal
        }
    }
    error "this gnuplot has neither the pngcairo nor the png terminal"
}

# a text as a gnuplot single-quoted string
proc ::reliq::report::Quote {text} {
    return '[string map {' ''} $text]'
}

# draw one histogram PNG with gnuplot
proc ::reliq::report::draw {kit quantity values folder terminal} {
    set name hist_$quantity
    set data [file join $folder $name.dat]
    set script [file join $folder $name.gp]
    set png [file join $folder $name.png]
    set temporary $png.[pid].tmp

    # write the bins
    set lines {}
    set index 0
    foreach label [bin_labels] count [histogram $values] {
        lappend lines "$index \"$label\" $count"
        incr index
    }
    ::reliq::util::write_atomic $data [join $lines \n]\n

    # write the script
    set lines [list \
        "set terminal $terminal size 900,520" \
        "set output [Quote $temporary]" \
        "set title [Quote "QA of the shipped $kit tables: relative total error of $quantity"] noenhanced" \
        "set xlabel 'relative total error (%)'" \
        "set ylabel 'points'" \
        "set style fill solid 0.6 border -1" \
        "set boxwidth 0.8" \
        "set xtics rotate by -45" \
        "set yrange \[0:*\]" \
        "set xrange \[-0.6:[expr {$index - 0.4}]\]" \
        "unset key" \
        "plot [Quote $data] using 1:3:xtic(2) with boxes" \
        "unset output"]
    ::reliq::util::write_atomic $script [join $lines \n]\n

    # run it and keep only a PNG
    file delete -force $temporary
    if {[catch {exec gnuplot $script </dev/null 2>@1} message]} {
        file delete -force $temporary
        error "gnuplot failed on $script: $message"
    }
    if {![file isfile $temporary]} {
        error "gnuplot wrote no PNG for $script"
    }
    set channel [open $temporary rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        file delete -force $temporary
        error "gnuplot wrote $temporary, which is no PNG file"
    }
    file rename -force $temporary $png
    return $png
}

# write the Markdown report and the histogram PNGs of a QA sweep
proc ::reliq::report::write {kit csvFile mdFile pngFolder run} {
    if {[string trim $run] eq "" || [string first \n $run] >= 0} {
        error "the run must be one line of text, not '$run'"
    }
    set points [read_points $csvFile]

    # refuse an empty histogram
    foreach quantity {delay slew} {
        if {[llength [Errors $points $quantity]] == 0} {
            error "$csvFile: no $quantity point is counted, because there is none or every one is apart"
        }
    }

    # draw the PNGs first, so a gnuplot failure leaves no new report
    file mkdir $pngFolder
    set terminal [Terminal]
    foreach quantity {delay slew} {
        draw $kit $quantity [Errors $points $quantity] $pngFolder $terminal
    }

    file mkdir [file dirname $mdFile]
    ::reliq::util::write_atomic $mdFile [markdown $kit $points $run]
    return
}
