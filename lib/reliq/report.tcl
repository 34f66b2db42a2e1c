# QA report

namespace eval ::reliq::report {
    variable columns [::reliq::qa::columns]
    variable numbers {
        slew_ps truth_ps pincap_ps shipped_ps mixed_ps measured_ps arnoldi_ps prima_ps ceff_ff lumped_ps
        reference_ps total_ps driver_table_ps receiver_cap_ps net_ps receiver_model_ps bound_ps
    }

    # numbers that QA leaves empty where they do not exist: a calculator that was not run, a
    # C_eff outside the load index, or no usable reference
    variable optional {arnoldi_ps prima_ps ceff_ff lumped_ps reference_ps}
    variable choices {
        input_edge {rise fall}
        output_edge {rise fall}
        role {driver sink}
        quantity {delay slew}
        verdict {agree table load_model both undetermined}
    }
    variable verdicts {agree table load_model both undetermined}
    variable verdictTitles {agree table {load model} both undetermined}
    variable parts {driver_table receiver_cap net receiver_model}
    variable partTitles {{driver table} {receiver capacitance} net {receiver model}}

    # bin widths in %, the narrowest first, and the most bins a histogram may take
    variable widths {10 20 50 100 200 500 1000 2000 5000 10000}
    variable mostBins 16

    # at most this many points apart are listed one by one
    variable apartLines 20
}

# Read a QA sweep: its run line and its rows. Every row comes back as a dict of its columns, with
# the numbers as doubles, plus line (its line number) and, for a row not apart, error_pct
# (total_ps / truth_ps in %).
proc ::reliq::report::read_sweep {file} {
    variable columns
    variable numbers
    variable optional
    variable choices
    variable parts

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

    # take the run line
    if {![regexp {^# (\S.*)$} [lindex $lines 0] -> run]} {
        error "$file:1: no run line (# COMMAND, TIME, commit, case inputs)"
    }
    if {[llength $lines] < 2} {
        error "$file:2: no header line"
    }

    # map the header
    set header [split [lindex $lines 1] ,]
    set missing {}
    foreach name $columns {
        if {$name ni $header} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$file:2: the header has no column [join $missing {, }]"
    }
    set seen [dict create]
    foreach name $header {
        if {$name ni $columns} {
            error "$file:2: the header has an unknown column '$name'"
        }
        if {[dict exists $seen $name]} {
            error "$file:2: the header names the column $name twice"
        }
        dict set seen $name 1
    }

    # read the rows
    set points {}
    set number 2
    foreach line [lrange $lines 2 end] {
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
            } elseif {$name eq "past"} {
                set list [expr {$value eq "" ? {} : [split $value +]}]
                foreach part $list {
                    if {$part ni $parts} {
                        error "$file:$number: column past holds '$part', not one of [join $parts {, }]"
                    }
                }
                dict set point $name $list
            } elseif {$value eq ""} {
                error "$file:$number: column $name is empty"
            } elseif {[dict exists $choices $name] && $value ni [dict get $choices $name]} {
                error "$file:$number: column $name holds '$value', not one of [join [dict get $choices $name] {, }]"
            } else {
                dict set point $name $value
            }
        }

        # relative total error of a counted row
        if {[dict get $point apart] eq ""} {
            set truth [dict get $point truth_ps]
            if {$truth == 0.0} {
                error "$file:$number: truth_ps is 0, so the row has no relative error"
            }
            dict set point error_pct [expr {100.0 * [dict get $point total_ps] / $truth}]
        }
        lappend points $point
    }
    if {[llength $points] == 0} {
        error "$file:3: the file holds no row"
    }
    return [dict create run $run points $points]
}

# the rows of a QA sweep
proc ::reliq::report::read_points {file} {
    dict get [read_sweep $file] points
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

# The bin edges of a list of errors in %: bins of one width on multiples of it, from the one that
# holds the lowest value to the one that holds the highest, so no bin is open. The width is the
# narrowest that needs no more than mostBins bins.
proc ::reliq::report::bin_edges {values} {
    variable widths
    variable mostBins
    if {[llength $values] == 0} {
        error "no value to take bins of"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    foreach width $widths {
        set first [expr {entier(floor($low / $width))}]
        set last [expr {entier(floor($high / $width)) + 1}]
        if {$last - $first <= $mostBins} {
            break
        }
    }
    set edges {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend edges [expr {$k * $width}]
    }
    return $edges
}

# the histogram bin of an error in %; a value on an edge goes to the bin above the edge
proc ::reliq::report::bin {value edges} {
    if {$value < [lindex $edges 0] || $value >= [lindex $edges end]} {
        error "the value $value lies outside the bins from [lindex $edges 0] to [lindex $edges end]"
    }
    set index 0
    foreach edge [lrange $edges 1 end] {
        if {$value < $edge} {
            break
        }
        incr index
    }
    return $index
}

# the labels of the bins, lowest first
proc ::reliq::report::bin_labels {edges} {
    lmap low [lrange $edges 0 end-1] high [lrange $edges 1 end] {string cat "$low to $high"}
}

# the counts per bin of a list of errors
proc ::reliq::report::histogram {values edges} {
    set counts [lrepeat [expr {[llength $edges] - 1}] 0]
    foreach value $values {
        set index [bin $value $edges]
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

# an error in % for a table cell, or a dash when the group has no counted row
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

# the verdict counts of a list of rows, the rows apart last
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

# the counts of rows not apart in which each part is past the bound
proc ::reliq::report::PartCounts {points} {
    variable parts
    set counts [dict create]
    foreach part $parts {
        dict set counts $part 0
    }
    foreach point $points {
        if {[dict get $point apart] eq ""} {
            foreach part [dict get $point past] {
                dict incr counts $part
            }
        }
    }
    return [dict values $counts]
}

# the relative errors of the counted rows of a quantity and role ("" for every role)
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

# the rows of one output edge
proc ::reliq::report::OfEdge {points edge} {
    lmap point $points {expr {[dict get $point output_edge] eq $edge ? $point : [continue]}}
}

# the simulated case of a row, the same for each of its pins and quantities
proc ::reliq::report::PointKey {point} {
    lmap name {cell arc state input_edge net slew_ps} {dict get $point $name}
}

# the tag that names a row in a worst pick, independent of the rows' order
proc ::reliq::report::Tag {point} {
    lmap name {net arc state input_edge slew_ps pin quantity} {dict get $point $name}
}

# The section on three-state outputs: for each, the shipped capacitance against the one measured
# with the driver off. outputs is a list of {cell pin shipped rise fall} in farads, shipped being
# the shipped capacitance attribute.
proc ::reliq::report::three_state_section {outputs} {
    if {[llength $outputs] == 0} {
        return {}
    }
    set out [list "## Three-state outputs" "" \
        "OpenSTA adds a three-state output's own capacitance to the load of every arc of that output.\
        Both libraries index the Z tables by the external load plus this capacitance, so it does not move\
        ebufn_4's own arcs. It is the load that an off ebufn_4 puts on a net that another cell drives.\
        The measured value is charge over swing with the driver off (the enable input in its off state),\
        100 ns after the edge, the mean over the states of the function's inputs." "" \
        "| cell | pin | shipped (fF) | measured rise (fF) | measured fall (fF) | shipped against measured mean (%) |" \
        "|---|---|---|---|---|---|"]
    foreach output $outputs {
        lassign $output cell pin shipped rise fall
        set mean [expr {($rise + $fall) / 2.0}]
        lappend out "| [Cell $cell] | $pin | [format %.4g [expr {$shipped * 1e15}]] | [format %.4g [expr {$rise * 1e15}]] |\
            [format %.4g [expr {$fall * 1e15}]] | [figure [expr {100.0 * ($shipped - $mean) / $mean}] +] |"
    }
    lappend out ""
    return $out
}

# The side-by-side table of the kits: for each kit and output edge its cells, points, verdict
# counts, and the worst and median delay and slew errors, then the run of each kit's rows.
# sweeps is a dict kit -> {run RUN points ROWS}.
proc ::reliq::report::kits_section {sweeps} {
    variable verdictTitles
    set out [list "## Kits side by side" ""]
    lappend out "Each kit's figures come from the last full run of that kit, named below the table." ""
    set head [list kit output cells points rows {*}$verdictTitles apart {delay worst} {delay median} {slew worst} {slew median}]
    lappend out "| [join $head { | }] |" "|[string repeat ---| [llength $head]]"
    foreach kit [lsort [dict keys $sweeps]] {
        set points [dict get $sweeps $kit points]
        foreach edge {fall rise} {
            set edgePoints [OfEdge $points $edge]
            if {[llength $edgePoints] == 0} {
                continue
            }
            set cells [lsort -unique [lmap point $edgePoints {dict get $point cell}]]
            set keys [lsort -unique [lmap point $edgePoints {PointKey $point}]]
            set row [list $kit $edge [llength $cells] [llength $keys] [llength $edgePoints] {*}[Counts $edgePoints]]
            foreach quantity {delay slew} {
                set items {}
                foreach point $edgePoints {
                    if {[dict get $point apart] eq "" && [dict get $point quantity] eq $quantity} {
                        lappend items [list [dict get $point error_pct] [Tag $point]]
                    }
                }
                lappend row [WorstPercent $items] [Percent [Errors $edgePoints $quantity]]
            }
            lappend out "| [join $row { | }] |"
        }
    }
    lappend out ""
    foreach kit [lsort [dict keys $sweeps]] {
        lappend out "- $kit: [Code [dict get $sweeps $kit run]]"
    }
    lappend out ""
    return $out
}

# the text of a report with its side-by-side section replaced, or put before the worst rows
proc ::reliq::report::replace_kits_section {file text section} {
    set section [join $section \n]
    set at [string first "\n## Kits side by side\n" $text]
    if {$at >= 0} {
        set end [string first "\n## " $text [expr {$at + 2}]]
        if {$end < 0} {
            error "$file: the section Kits side by side is the last one, where the worst rows should follow"
        }
        return [string replace $text [expr {$at + 1}] [expr {$end - 1}] $section]
    }
    set at [string first "\n## Worst rows\n" $text]
    if {$at < 0} {
        error "$file: no section Worst rows to put the kits before"
    }
    return "[string range $text 0 $at]$section\n[string range $text [expr {$at + 1}] end]"
}

# whether any input pin of the waveforms names a shipped driver waveform
proc ::reliq::report::Named {waveforms} {
    dict for {cell pins} $waveforms {
        dict for {pin edges} $pins {
            dict for {edge name} $edges {
                if {$name ne ""} {
                    return 1
                }
            }
        }
    }
    return 0
}

# The shipped waveform of the input edges of some rows of one cell, from the input pin of each
# row's arc; "-" where the pin names none. A pin that the waveforms do not hold is an error.
proc ::reliq::report::WaveformOf {waveforms cell points} {
    set names {}
    foreach point $points {
        set pin [lindex [split [dict get $point arc] -] 0]
        set edge [dict get $point input_edge]
        if {![dict exists $waveforms $cell $pin $edge]} {
            error "the shipped waveforms name no input pin $pin of $cell"
        }
        set name [dict get $waveforms $cell $pin $edge]
        lappend names [expr {$name eq "" ? "-" : [Code $name]}]
    }
    return [join [lsort -unique $names] {, }]
}

# the section of the driver waveforms that the shipped Liberty names on each input pin
proc ::reliq::report::waveforms_section {waveforms} {
    set out [list "## Shipped driver waveforms" ""]
    lappend out "The shipped Liberty names the driver waveform with which its tables were characterized\
        on each input pin below. The truth runs and RELIQ's measured library drive every input with a\
        straight ramp of the point's slew instead, so a table part past the bound may come partly from\
        the waveform and not from the table alone. The waveform of each finding's input edge is named in the\
        last column of the worst rows and of each arc table." ""
    lappend out "| cell | pin | rise | fall |" "|---|---|---|---|"
    foreach cell [lsort -dictionary [dict keys $waveforms]] {
        foreach pin [lsort -dictionary [dict keys [dict get $waveforms $cell]]] {
            set row [list [Cell $cell] $pin]
            foreach edge {rise fall} {
                set name [dict get $waveforms $cell $pin $edge]
                lappend row [expr {$name eq "" ? "-" : [Code $name]}]
            }
            lappend out "| [join $row { | }] |"
        }
    }
    lappend out ""
    return $out
}

# the section of the OpenSTA warnings that the kit expects, as {file number count text} rows
proc ::reliq::report::warnings_section {warnings} {
    set out [list "## Expected OpenSTA warnings" ""]
    lappend out "Reading the shipped Liberty prints the warnings below, which the kit file lists by number and count.\
        Every STA job of the run must print exactly these, and any other warning or error,\
        or one of these seen a different number of times, fails the job." ""
    lappend out "| file | warning | count | text |" "|---|---|---|---|"
    foreach entry $warnings {
        lassign $entry file number count text
        lappend out "| [Code $file] | $number | $count | $text |"
    }
    lappend out ""
    return $out
}

# the Markdown text of the report
proc ::reliq::report::markdown {kit points run {changes {}} {sweeps {}} {shipped {}} {findings {}}} {
    variable verdictTitles
    variable partTitles
    variable parts
    variable apartLines

    set out {}
    lappend out "# QA of the shipped $kit tables on RC nets" ""
    lappend out "The rows come from the run [Code $run]."
    if {[llength $changes] > 0} {
        lappend out "The run read case inputs that differ from its commit:\
            [join [lmap change $changes {string cat [Code [lindex $change 0]] " ([lindex $change 1])"}] {, }]."
    }
    lappend out ""
    lappend out "A point is one simulated case: a cell, arc, side state, input edge, net and input slew.\
        A row is one line of points.csv, the delay or the slew at one pin of a point.\
        Every error is STA minus ngspice: OpenSTA with the shipped Liberty against ngspice with the transistor cell\
        into the full net and transistor receivers, in % of the ngspice value.\
        A worst is the error of largest magnitude with its sign, and a median is signed.\
        Worsts, medians and histograms are taken per output edge.\
        A point reported apart is counted only in the apart column and listed at the end, and its rows enter no worst,\
        median or histogram." ""
    lappend out "The verdict of a row says whether the table, the load model, both or neither are past the bound\
        (the larger of 5 % of the ngspice value and 2 ps).\
        The table part is split into the driver's tables and the receivers' capacitance,\
        and the load-model part into the net and the receivers' model, and each part is judged on its own.\
        The part columns count the rows in which that part is past the bound.\
        A row is undetermined when the measured table's own error at C_eff exceeds a fifth of the bound\
        or its arc did not pass signoff's arcs check." ""

    # name the shipped waveforms and the expected warnings
    set waveforms [expr {[dict exists $shipped waveforms] ? [dict get $shipped waveforms] : {}}]
    set named [Named $waveforms]
    if {$named} {
        lappend out {*}[waveforms_section $waveforms]
    }
    if {[dict exists $shipped warnings] && [llength [dict get $shipped warnings]] > 0} {
        lappend out {*}[warnings_section [dict get $shipped warnings]]
    }

    # group the rows by cell and by arc row
    set cells [dict create]
    foreach point $points {
        set key [list [dict get $point arc] [dict get $point state] [dict get $point output_edge]]
        dict lappend cells [dict get $point cell] $key $point
    }
    set cellNames [lsort -dictionary [dict keys $cells]]

    # write the verdicts of each cell and output edge
    lappend out "## Verdicts" ""
    set head [list cell output points rows {*}$verdictTitles apart {*}$partTitles {delay median} {slew median}]
    lappend out "| [join $head { | }] |" "|[string repeat ---| [llength $head]]"
    foreach cell $cellNames {
        set cellPoints [lmap {key point} [dict get $cells $cell] {set point}]
        foreach edge {fall rise} {
            set edgePoints [OfEdge $cellPoints $edge]
            if {[llength $edgePoints] == 0} {
                continue
            }
            set keys [lsort -unique [lmap point $edgePoints {PointKey $point}]]
            set row [list [Cell $cell] $edge [llength $keys] [llength $edgePoints] {*}[Counts $edgePoints] \
                {*}[PartCounts $edgePoints] [Percent [Errors $edgePoints delay]] [Percent [Errors $edgePoints slew]]]
            lappend out "| [join $row { | }] |"
        }
    }
    set keys [lsort -unique [lmap point $points {PointKey $point}]]
    set row [list "all cells" both [llength $keys] [llength $points] {*}[Counts $points] {*}[PartCounts $points] - -]
    lappend out "| [join $row { | }] |" ""

    # name the nets that each cell drives
    lappend out "## Nets of each cell" "" "| cell | nets |" "|---|---|"
    foreach cell $cellNames {
        set nets [lsort -dictionary -unique [lmap {key point} [dict get $cells $cell] {dict get $point net}]]
        lappend out "| [Cell $cell] | [join [lmap net $nets {Cell $net}] {, }] |"
    }
    lappend out ""

    # findings that are no rows, such as a three-state pin's own capacitance
    if {[llength $findings] > 0} {
        lappend out {*}$findings
    }

    # put the kits side by side
    if {[dict size $sweeps] > 0} {
        lappend out {*}[kits_section $sweeps]
    }

    # write the worst row of each cell, output edge and quantity with its parts
    lappend out "## Worst rows" ""
    lappend out "The row of largest total error in each cell, output edge and quantity, with its parts in ps.\
        The total is the sum of the four parts and the reference." ""
    set head [list cell output quantity arc state net {slew (ps)} pin {truth (ps)} {total (%)} {total (ps)} \
        {*}$partTitles {reference (ps)} {bound (ps)} verdict]
    if {$named} {
        lappend head {shipped waveform}
    }
    lappend out "| [join $head { | }] |" "|[string repeat ---| [llength $head]]"
    foreach cell $cellNames {
        set cellPoints [lmap {key point} [dict get $cells $cell] {set point}]
        foreach edge {fall rise} {
            foreach quantity {delay slew} {
                set items {}
                set byTag {}
                foreach point [OfEdge $cellPoints $edge] {
                    if {[dict get $point apart] eq "" && [dict get $point quantity] eq $quantity} {
                        lappend items [list [dict get $point error_pct] [Tag $point]]
                        dict set byTag [Tag $point] $point
                    }
                }
                if {[llength $items] == 0} {
                    continue
                }
                set point [dict get $byTag [lindex [worst $items] 1]]
                set row [list [Cell $cell] $edge $quantity [Cell [dict get $point arc]] [Code [dict get $point state]] \
                    [Cell [dict get $point net]] [figure [dict get $point slew_ps]] [Cell [dict get $point pin]] \
                    [figure [dict get $point truth_ps]] [figure [dict get $point error_pct] +] [figure [dict get $point total_ps] +]]
                foreach part $parts {
                    lappend row [figure [dict get $point ${part}_ps] +]
                }
                set reference [dict get $point reference_ps]
                if {$reference eq ""} {
                    set reference -
                } else {
                    set reference [figure $reference +]
                }
                lappend row $reference [figure [dict get $point bound_ps]] \
                    [string map {_ { }} [dict get $point verdict]]
                if {$named} {
                    lappend row [WaveformOf $waveforms $cell [list $point]]
                }
                lappend out "| [join $row { | }] |"
            }
        }
    }
    lappend out ""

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
    if {$named} {
        lappend head {shipped waveform}
    }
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
            if {$named} {
                lappend fields [WaveformOf $waveforms $cell $rowPoints]
            }
            lappend out "| [join $fields { | }] |"
        }
        lappend out ""
    }

    # write the histograms
    lappend out "## Histograms" ""
    lappend out "Each histogram counts the rows of one quantity and output edge by their total error\
        (STA minus ngspice, in % of ngspice). The bins reach the worst value, and a value on a bin edge\
        is counted in the bin above the edge." ""
    foreach quantity {delay slew} {
        foreach edge {fall rise} {
            lappend out "### [string totitle $quantity], output $edge" ""
            set values [Errors [OfEdge $points $edge] $quantity]
            if {[llength $values] == 0} {
                lappend out "No row of this quantity and edge is counted." ""
                continue
            }
            set edges [bin_edges $values]
            set counts [histogram $values $edges]
            set largest [tcl::mathfunc::max {*}$counts]
            lappend out "| error (%) | rows | |" "|---|---|---|"
            foreach label [bin_labels $edges] count $counts {
                set bar [string repeat # [expr {int(ceil(40.0 * $count / $largest))}]]
                lappend out "| $label | $count | [expr {$bar eq "" ? "" : "`$bar`"}] |"
            }
            lappend out ""
        }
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
        lappend out "- and $rest more rows."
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

# Draw one histogram PNG with gnuplot under a temporary name. Returns the temporary and the
# final name.
proc ::reliq::report::draw {kit quantity edge values folder terminal run} {
    set name hist_${quantity}_$edge
    set data [file join $folder $name.dat]
    set script [file join $folder $name.gp]
    set png [file join $folder $name.png]
    set temporary $png.[pid].tmp

    # write the bins
    set lines {}
    set index 0
    set edges [bin_edges $values]
    foreach label [bin_labels $edges] count [histogram $values $edges] {
        lappend lines "$index \"$label\" $count"
        incr index
    }
    ::reliq::util::write_atomic $data [join $lines \n]\n

    # write the script; the title's second line is the run
    set title "QA of the shipped $kit tables: $quantity, output $edge, STA minus ngspice"
    set lines [list \
        "set terminal $terminal size 1000,560" \
        "set output [Quote $temporary]" \
        "set title [Quote $title] noenhanced" \
        "set label 1 [Quote $run] at graph 0.5, graph 1.03 center noenhanced font ',9'" \
        "set tmargin 5" \
        "set xlabel 'STA minus ngspice (% of ngspice)'" \
        "set ylabel 'rows'" \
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
    return [list $temporary $png]
}

# Write the Markdown report and the histogram PNGs of a QA sweep under temporary names, then
# rename them, with points.csv when the sweep is itself a temporary (option csv, its final
# name). Option changes lists the case inputs that differ from the commit.
#
# Option shipped holds the shipped Liberty's driver waveforms and expected OpenSTA warnings, as
# ::reliq::qa::shipped_notes returns them, and option findings the report's lines of findings
# that are no rows, such as a three-state pin's own capacitance.
#
# Option kits names the points.csv of the last full run of other kits, kit -> file. The table of the
# kits side by side then holds those and this one, and is put into the reports of the others
# (option reports, kit -> file) as well.
proc ::reliq::report::write {kit csvFile mdFile pngFolder {options {}}} {
    set options [dict merge {changes {} csv {} kits {} reports {} shipped {} findings {}} $options]
    set sweep [read_sweep $csvFile]
    set run [dict get $sweep run]
    set points [dict get $sweep points]
    set sweeps [dict create $kit [dict create run $run points $points]]
    dict for {other file} [dict get $options kits] {
        if {$other ne $kit} {
            dict set sweeps $other [read_sweep $file]
        }
    }

    # refuse a report without a counted row of a quantity
    foreach quantity {delay slew} {
        if {[llength [Errors $points $quantity]] == 0} {
            error "$csvFile: no $quantity row is counted, because there is none or every one is apart"
        }
    }

    # write every file under a temporary name
    set renames {}
    if {[dict get $options csv] ne ""} {
        lappend renames $csvFile [dict get $options csv]
    }
    if {[catch {
        file mkdir $pngFolder
        set terminal [Terminal]
        foreach quantity {delay slew} {
            foreach edge {fall rise} {
                set values [Errors [OfEdge $points $edge] $quantity]
                if {[llength $values] > 0} {
                    lappend renames {*}[draw $kit $quantity $edge $values $pngFolder $terminal $run]
                }
            }
        }
        file mkdir [file dirname $mdFile]
        set temporary $mdFile.[pid].tmp
        set channel [open $temporary w]
        fconfigure $channel -translation lf
        puts -nonewline $channel [markdown $kit $points $run [dict get $options changes] $sweeps \
            [dict get $options shipped] [dict get $options findings]]
        close $channel
        lappend renames $temporary $mdFile

        # put the same table into the other kits' reports
        set section [kits_section $sweeps]
        dict for {other file} [dict get $options reports] {
            if {$other eq $kit || ![file isfile $file]} {
                continue
            }
            set text [replace_kits_section $file [::reliq::util::read_file $file] $section]
            set temporary $file.[pid].tmp
            set channel [open $temporary w]
            fconfigure $channel -translation lf
            puts -nonewline $channel $text
            close $channel
            lappend renames $temporary $file
        }
    } message errorOptions]} {
        foreach {temporary final} $renames {
            if {$temporary ne $csvFile} {
                file delete -force $temporary
            }
        }
        return -options $errorOptions $message
    }

    # rename them together and drop histograms of an older layout
    set written {}
    foreach {temporary final} $renames {
        file rename -force $temporary $final
        lappend written [file normalize $final]
    }
    foreach old [glob -nocomplain -directory $pngFolder hist_*.png] {
        if {[file normalize $old] ni $written} {
            file delete $old
        }
    }
    return
}
