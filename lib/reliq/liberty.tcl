# Liberty reader

namespace eval ::reliq::liberty {
    variable cache {}

    # texts of this many files stay read, so a kit of several files is not read again per cell
    variable cache_files 4

    variable time_units    {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0}
    variable cap_units     {ff 1e-15 pf 1e-12}
    variable res_units     {ohm 1.0 kohm 1e3}
    variable voltage_units {mv 1e-3 v 1.0}
    variable current_units {na 1e-9 ua 1e-6 ma 1e-3 a 1.0}
    variable power_units   {pw 1e-12 nw 1e-9 uw 1e-6 mw 1e-3 w 1.0}

    variable percent_attributes {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable number_attributes {
        slew_derate_from_library nom_voltage nom_temperature nom_process
    }
    variable table_names {cell_rise cell_fall rise_transition fall_transition}

    # header values that every file of one kit must share
    variable shared_attributes {
        time_unit cap_unit res_unit voltage_unit current_unit leakage_power_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature voltage temperature
    }
}

# header of a kit's Liberty, given as one file or a list of files that must agree
proc ::reliq::liberty::header {files} {
    variable shared_attributes
    if {[llength $files] == 0} {
        error "no Liberty file given"
    }
    set first [file_header [lindex $files 0]]
    if {[llength $files] == 1} {
        return $first
    }

    # compare every file with the first
    set problems {}
    foreach file [lrange $files 1 end] {
        set other [file_header $file]
        foreach attribute $shared_attributes {
            set ours [dict get $first $attribute]
            set theirs [dict get $other $attribute]
            if {$ours != $theirs} {
                lappend problems "$file:[dict get $other lines $attribute]: $attribute $theirs disagrees with $ours in [lindex $files 0]:[dict get $first lines $attribute]"
            }
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    dict set first files $files
    return $first
}

# header of one library file
proc ::reliq::liberty::file_header {file} {
    variable percent_attributes
    variable number_attributes
    variable time_units
    variable cap_units
    variable res_units
    variable voltage_units
    variable current_units
    variable power_units

    set library [library_group $file]
    set body [lindex $library 4]
    set line [lindex $library 3]
    set result [dict create file $file library [lindex $library 2 0] line $line]

    # read header units
    foreach {key attribute units} [list time_unit time_unit $time_units res_unit pulling_resistance_unit $res_units \
            voltage_unit voltage_unit $voltage_units current_unit current_unit $current_units \
            leakage_power_unit leakage_power_unit $power_units] {
        dict set result $key [unit $file $line $body $attribute $units]
        dict set result lines $key [lindex [find $body $attribute simple] 3]
    }

    set load [statement $file $line $body capacitive_load_unit complex]
    lassign $load kind name arguments load_line
    if {[llength $arguments] != 2} {
        error "$file:$load_line: capacitive_load_unit needs a number and a unit, found ($arguments)"
    }
    lassign $arguments scale suffix
    set scale [number $file $load_line capacitive_load_unit $scale]
    set key [string tolower $suffix]
    if {![dict exists $cap_units $key]} {
        error "$file:$load_line: capacitive_load_unit unit '$suffix' is not one this reader knows ([dict keys $cap_units])"
    }
    if {$scale <= 0} {
        error "$file:$load_line: capacitive_load_unit scale $scale is not positive"
    }
    dict set result cap_unit [expr {$scale * [dict get $cap_units $key]}]
    dict set result lines cap_unit $load_line

    # read thresholds and nominal conditions
    foreach attribute $percent_attributes {
        lassign [statement $file $line $body $attribute simple] kind name value at
        set value [number $file $at $attribute $value]
        if {$value < 0 || $value > 100} {
            error "$file:$at: $attribute $value is not a percentage"
        }
        dict set result $attribute $value
        dict set result lines $attribute $at
    }
    foreach edge {rise fall} {
        set lower [dict get $result slew_lower_threshold_pct_$edge]
        set upper [dict get $result slew_upper_threshold_pct_$edge]
        if {$lower >= $upper} {
            error "$file:$line: slew_lower_threshold_pct_$edge $lower is not below slew_upper_threshold_pct_$edge $upper"
        }
    }
    foreach attribute $number_attributes {
        lassign [statement $file $line $body $attribute simple] kind name value at
        dict set result $attribute [number $file $at $attribute $value]
        dict set result lines $attribute $at
    }
    if {[dict get $result slew_derate_from_library] <= 0} {
        error "$file:$line: slew_derate_from_library [dict get $result slew_derate_from_library] is not positive"
    }

    # read the default operating conditions
    lassign [statement $file $line $body default_operating_conditions simple] kind name conditions at
    set group {}
    foreach candidate $body {
        if {[lindex $candidate 0] eq "group" && [lindex $candidate 1] eq "operating_conditions"
                && [lindex $candidate 2 0] eq $conditions} {
            set group $candidate
            break
        }
    }
    if {$group eq {}} {
        error "$file:$at: default_operating_conditions names '$conditions', which has no operating_conditions group"
    }
    dict set result default_operating_conditions $conditions
    foreach attribute {voltage temperature} {
        lassign [statement $file [lindex $group 3] [lindex $group 4] $attribute simple] kind name value vline
        dict set result $attribute [number $file $vline "operating_conditions $conditions $attribute" $value]
        dict set result lines $attribute $vline
    }
    return $result
}

# the one file of a list that holds a cell
proc ::reliq::liberty::holder {files name} {
    set found {}
    foreach file $files {
        set data [contents $file]
        set start [find_cell $data $name]
        if {$start >= 0} {
            lappend found $file [line_at $data $start]
        }
    }
    if {[llength $found] == 0} {
        if {[llength $files] == 1} {
            error "[lindex $files 0]: no cell $name"
        }
        error "no cell $name in any of [join $files {, }]"
    }
    if {[llength $found] > 2} {
        set places [lmap {file line} $found {string cat $file : $line}]
        error "cell $name is in more than one file: [join $places {, }]"
    }
    return [lindex $found 0]
}

# pins and timing tables of one cell, from the file of a list that holds it
proc ::reliq::liberty::cell {files name} {
    return [file_cell [holder $files $name] $name]
}

# line number of an offset in a text
proc ::reliq::liberty::line_at {data offset} {
    set prefix [string range $data 0 [expr {$offset - 1}]]
    return [expr {1 + [string length $prefix] - [string length [string map {\n {}} $prefix]]}]
}

# pins and timing tables of one cell of one file
proc ::reliq::liberty::file_cell {file name} {
    variable table_names

    set data [contents $file]
    set start [find_cell $data $name]
    if {$start < 0} {
        error "$file: no cell $name"
    }

    # cut the cell text at the next cell
    if {[regexp -start [expr {$start + 4}] -indices {\n[ \t]*cell[ \t]*\(} $data next]} {
        set stop [lindex $next 0]
    } else {
        set stop [string length $data]
    }
    set first_line [line_at $data $start]
    set text [string range $data $start [expr {$stop - 1}]]

    set tokens [tokenize $file $text $first_line]
    lassign [parse_group $file $tokens 0 0] group
    lassign $group kind type arguments line body
    if {$type ne "cell" || [lindex $arguments 0] ne $name} {
        error "$file:$line: expected cell $name, found $type ($arguments)"
    }

    set templates [templates $file]
    set result [dict create file $file name $name line $line pins {} timing {}]
    foreach statement $body {
        lassign $statement kind type arguments at inner
        if {$kind ne "group" || $type ne "pin"} {
            continue
        }

        # read pin attributes
        set pin [dict create line $at]
        set direction [statement $file $at $inner direction simple]
        dict set pin direction [lindex $direction 2]
        foreach attribute {capacitance rise_capacitance fall_capacitance} {
            set found [find $inner $attribute simple]
            if {$found ne {}} {
                dict set pin $attribute [number $file [lindex $found 3] $attribute [lindex $found 2]]
            } elseif {$attribute eq "capacitance" && [dict get $pin direction] eq "input"} {
                error "$file:$at: input pin ($arguments) of $name has no capacitance"
            }
        }
        foreach attribute {function three_state driver_waveform driver_waveform_rise driver_waveform_fall} {
            set found [find $inner $attribute simple]
            if {$found ne {}} {
                dict set pin $attribute [lindex $found 2]
            }
        }
        foreach pin_name $arguments {
            dict set result pins $pin_name $pin
        }

        # read timing groups of the pin
        foreach timing $inner {
            lassign $timing tkind ttype targuments tline tbody
            if {$tkind ne "group" || $ttype ne "timing"} {
                continue
            }
            set arc [dict create pin [lindex $arguments 0] line $tline]
            dict set arc related_pin [lindex [statement $file $tline $tbody related_pin simple] 2]
            foreach attribute {timing_sense timing_type when} {
                set found [find $tbody $attribute simple]
                if {$found ne {}} {
                    dict set arc $attribute [lindex $found 2]
                }
            }
            foreach table $tbody {
                if {[lindex $table 0] eq "group" && [lindex $table 1] in $table_names} {
                    dict set arc [lindex $table 1] [table $file $table $templates]
                }
            }
            dict lappend result timing $arc
        }
    }
    return $result
}

# one lookup table in library units
proc ::reliq::liberty::table {file group templates} {
    lassign $group kind type arguments line body
    set template [lindex $arguments 0]
    set result [dict create line $line]
    foreach index {index_1 index_2} {
        set found [find $body $index complex]
        if {$found ne {}} {
            dict set result $index [numbers $file [lindex $found 3] $index [join [lindex $found 2] ,]]
        } elseif {[dict exists $templates $template $index]} {
            dict set result $index [dict get $templates $template $index]
        }
    }
    set found [statement $file $line $body values complex]
    set rows {}
    foreach row [lindex $found 2] row_line [lindex $found 5] {
        lappend rows [numbers $file $row_line "$type values" $row]
    }

    # check the table shape
    if {[dict exists $result index_2]} {
        set width [llength [dict get $result index_2]]
        set height [expr {[dict exists $result index_1] ? [llength [dict get $result index_1]] : 1}]
    } elseif {[dict exists $result index_1]} {
        set width [llength [dict get $result index_1]]
        set height 1
    } else {
        set width 1
        set height 1
    }
    if {[llength $rows] != $height} {
        error "$file:[lindex $found 3]: $type has [llength $rows] rows of values, its index needs $height"
    }
    foreach row $rows row_line [lindex $found 5] {
        if {[llength $row] != $width} {
            error "$file:$row_line: $type has a row of [llength $row] values, its index needs $width"
        }
    }
    dict set result values $rows
    return $result
}

# lookup templates of the header
proc ::reliq::liberty::templates {file} {
    set result {}
    foreach statement [lindex [library_group $file] 4] {
        lassign $statement kind type arguments line body
        if {$kind ne "group" || $type ni {lu_table_template power_lut_template}} {
            continue
        }
        foreach index {index_1 index_2} {
            set found [find $body $index complex]
            if {$found ne {}} {
                dict set result [lindex $arguments 0] $index \
                    [numbers $file [lindex $found 3] $index [join [lindex $found 2] ,]]
            }
        }
    }
    return $result
}

# the library group, up to the first cell
proc ::reliq::liberty::library_group {file} {
    variable cache
    set data [contents $file]
    if {[dict exists $cache $file library]} {
        return [dict get $cache $file library]
    }
    if {[regexp -indices {\n[ \t]*cell[ \t]*\(} $data first]} {
        set text [string range $data 0 [lindex $first 0]]
    } else {
        set text $data
    }
    set tokens [tokenize $file $text 1]
    if {[llength $tokens] == 0} {
        error "$file:1: no library group"
    }
    lassign [parse_group $file $tokens 0 1] group
    if {[lindex $group 1] ne "library"} {
        error "$file:[lindex $group 3]: expected a library group, found [lindex $group 1]"
    }
    dict set cache $file library $group
    return $group
}

# file text, the last few files kept
proc ::reliq::liberty::contents {file} {
    variable cache
    variable cache_files
    if {![::file readable $file]} {
        error "$file: cannot read the Liberty file"
    }
    set stamp [list [::file mtime $file] [::file size $file]]
    if {[dict exists $cache $file stamp] && [dict get $cache $file stamp] eq $stamp} {
        return [dict get $cache $file data]
    }
    set data [read_text $file]

    # drop the oldest files
    dict unset cache $file
    while {[dict size $cache] >= $cache_files} {
        dict unset cache [lindex [dict keys $cache] 0]
    }
    dict set cache $file [dict create stamp $stamp data $data]
    return $data
}

# text of a plain or gzipped file
proc ::reliq::liberty::read_text {file} {
    set channel [open $file rb]
    set bytes [read $channel]
    close $channel
    if {[string match *.gz $file] || [string range $bytes 0 1] eq "\x1f\x8b"} {
        set bytes [gunzip $file $bytes]
    }
    set data [encoding convertfrom iso8859-1 $bytes]
    return [string map {\r\n \n \r \n} $data]
}

# bytes of a gzip file, or an error at the line of its text where it breaks off
#
# zlib gunzip returns the first member of a file and drops whatever follows it, so the stream is
# driven here and the trailer's CRC and size are checked against the text. Only a file that
# repeats its member unchanged would pass that check.
proc ::reliq::liberty::gunzip {file bytes} {
    set stream [zlib stream gunzip]
    set out {}
    set size [string length $bytes]
    set chunk 65536
    set problem {}
    for {set i 0} {$i < $size} {incr i $chunk} {
        if {[$stream eof]} {
            set problem "more data follows the end of the gzip stream"
            break
        }
        if {[catch {
            $stream put [string range $bytes $i [expr {$i + $chunk - 1}]]
            while {[set piece [$stream get]] ne {}} {
                append out $piece
            }
        } message]} {
            set problem "gzip data is corrupt (zlib: $message)"
            break
        }
    }
    if {$problem eq {} && ![$stream eof]} {
        set problem [expr {$size == 0 ? "gzip file is empty" : "gzip data ends early"}]
    }
    $stream close

    # check the trailer
    if {$problem eq {}} {
        binary scan [string range $bytes end-7 end] iuiu crc length
        if {$crc != [zlib crc32 $out] || $length != ([string length $out] & 0xffffffff)} {
            set problem "more data follows the end of the gzip stream"
        }
    }
    if {$problem ne {}} {
        error "$file:[expr {[regexp -all \n $out] + 1}]: $problem"
    }
    return $out
}

# offset of a cell group, or -1
proc ::reliq::liberty::find_cell {data name} {
    foreach form [list "cell (\"$name\")" "cell(\"$name\")" "cell ($name)" "cell($name)"] {
        set at [string first $form $data]
        while {$at >= 0} {
            set before [string range $data [expr {$at - 200}] [expr {$at - 1}]]
            if {[regexp {(^|\n)[ \t]*$} $before]} {
                return $at
            }
            set at [string first $form $data [expr {$at + 1}]]
        }
    }
    set pattern [regsub -all {[][{}()*+?.\\^$|]} $name {\\&}]
    if {[regexp -indices "\n\[ \t\]*(cell\[ \t\]*\\(\[ \t\]*\"?$pattern\"?\[ \t\]*\\))" $data whole match]} {
        return [lindex $match 0]
    }
    return -1
}

# split text into tokens of {kind value line}
proc ::reliq::liberty::tokenize {file text first_line} {
    set newlines {}
    foreach pair [regexp -all -inline -indices {\n} $text] {
        lappend newlines [lindex $pair 0]
    }
    set tokens {}
    set i 0
    while {[regexp -start $i -indices {\S} $text found]} {
        set i [lindex $found 0]
        set line [expr {$first_line + [lsearch -sorted -integer -bisect $newlines $i] + 1}]
        set c [string index $text $i]
        set pair [string range $text $i [expr {$i + 1}]]

        # skip comments and line continuations
        if {$pair eq "/*"} {
            set end [string first "*/" $text [expr {$i + 2}]]
            if {$end < 0} {
                error "$file:$line: comment is not closed"
            }
            set i [expr {$end + 2}]
            continue
        }
        if {$pair eq "//"} {
            set end [string first \n $text $i]
            set i [expr {$end < 0 ? [string length $text] : $end}]
            continue
        }
        if {$c eq "\\"} {
            if {[regexp -start [expr {$i + 1}] -indices {[^ \t\r]} $text after]
                    && [string index $text [lindex $after 0]] ne "\n"} {
                error "$file:$line: stray backslash"
            }
            incr i
            continue
        }

        # read one token
        if {$c eq "\""} {
            set end [string first "\"" $text [expr {$i + 1}]]
            if {$end < 0} {
                error "$file:$line: string is not closed"
            }
            lappend tokens [list string [string range $text [expr {$i + 1}] [expr {$end - 1}]] $line]
            set i [expr {$end + 1}]
        } elseif {[string first $c "(){}:;,"] >= 0} {
            lappend tokens [list punct $c $line]
            incr i
        } else {
            regexp -start $i -indices {[^\s(){}:;,"\\]+} $text found
            lappend tokens [list word [string range $text {*}$found] $line]
            set i [expr {[lindex $found 1] + 1}]
        }
    }
    return $tokens
}

# parse one group at token index; returns {group next}
proc ::reliq::liberty::parse_group {file tokens index open_ok} {
    lassign [parse_statement $file $tokens $index] statement index open
    if {[lindex $statement 0] ne "group"} {
        error "$file:[lindex $statement 3]: expected a group, found [lindex $statement 1]"
    }
    if {$open && !$open_ok} {
        error "$file:[lindex $statement 3]: group [lindex $statement 1] is not closed"
    }
    return [list $statement $index]
}

# parse one statement; returns {{kind name arguments line body lines} next open}
proc ::reliq::liberty::parse_statement {file tokens index} {
    set count [llength $tokens]
    lassign [lindex $tokens $index] kind name line
    if {$kind ne "word"} {
        error "$file:$line: expected an attribute or group name, found '$name'"
    }
    incr index
    if {$index >= $count} {
        error "$file:$line: $name ends the file"
    }
    lassign [lindex $tokens $index] kind value at

    # simple attribute
    if {$kind eq "punct" && $value eq ":"} {
        incr index
        set words {}
        while {$index < $count} {
            lassign [lindex $tokens $index] kind value at
            if {$kind eq "punct" && $value eq ";"} {
                incr index
                break
            }
            if {$kind eq "punct" || $at != $line} {
                break
            }
            lappend words $value
            incr index
        }
        if {[llength $words] == 0} {
            error "$file:$line: $name has no value"
        }
        return [list [list simple $name [join $words " "] $line {} [list $line]] $index 0]
    }

    if {!($kind eq "punct" && $value eq "(")} {
        error "$file:$line: expected ':' or '(' after $name, found '$value'"
    }

    # read arguments and their lines
    incr index
    set arguments {}
    set lines {}
    set closed 0
    while {$index < $count} {
        lassign [lindex $tokens $index] kind value at
        incr index
        if {$kind eq "punct" && $value eq ")"} {
            set closed 1
            break
        }
        if {$kind eq "punct" && $value eq ","} {
            continue
        }
        if {$kind eq "punct"} {
            error "$file:$at: unexpected '$value' in the arguments of $name"
        }
        lappend arguments $value
        lappend lines $at
    }
    if {!$closed} {
        error "$file:$line: arguments of $name are not closed"
    }

    # complex attribute
    lassign [lindex $tokens $index] kind value at
    if {!($kind eq "punct" && $value eq "\{")} {
        if {$kind eq "punct" && $value eq ";"} {
            incr index
        }
        return [list [list complex $name $arguments $line {} $lines] $index 0]
    }

    # group, open when the text ends inside it
    incr index
    set body {}
    while {1} {
        if {$index >= $count} {
            return [list [list group $name $arguments $line $body $lines] $index 1]
        }
        lassign [lindex $tokens $index] kind value at
        if {$kind eq "punct" && $value eq "\}"} {
            incr index
            break
        }
        if {$kind eq "punct" && $value eq ";"} {
            incr index
            continue
        }
        lassign [parse_statement $file $tokens $index] statement index open
        lappend body $statement
        if {$open} {
            return [list [list group $name $arguments $line $body $lines] $index 1]
        }
    }
    return [list [list group $name $arguments $line $body $lines] $index 0]
}

# first statement of a kind and name, or empty
proc ::reliq::liberty::find {body name kind} {
    foreach statement $body {
        if {[lindex $statement 0] eq $kind && [lindex $statement 1] eq $name} {
            return $statement
        }
    }
    return {}
}

# a statement that must be there
proc ::reliq::liberty::statement {file line body name kind} {
    set found [find $body $name $kind]
    if {$found eq {}} {
        error "$file:$line: $name is missing from the group that starts on this line"
    }
    return $found
}

# a number, or an error naming the line
proc ::reliq::liberty::number {file line what text} {
    set text [string trim $text]
    if {![string is double -strict $text]} {
        error "$file:$line: $what '$text' is not a number"
    }
    return [expr {double($text)}]
}

# a list of numbers separated by commas
proc ::reliq::liberty::numbers {file line what text} {
    set result {}
    foreach item [split [string map {\\ { } \n { }} $text] ,] {
        lappend result [number $file $line $what $item]
    }
    return $result
}

# a unit attribute such as "1ns", in SI
proc ::reliq::liberty::unit {file line body attribute units} {
    lassign [statement $file $line $body $attribute simple] kind name value at
    if {![regexp {^\s*([^a-zA-Z\s]*)\s*([a-zA-Z]+)\s*$} $value whole scale suffix]} {
        error "$file:$at: $attribute '$value' is not a number and a unit"
    }
    set scale [number $file $at $attribute $scale]
    set key [string tolower $suffix]
    if {![dict exists $units $key]} {
        error "$file:$at: $attribute unit '$suffix' is not one this reader knows ([dict keys $units])"
    }
    if {$scale <= 0} {
        error "$file:$at: $attribute scale $scale is not positive"
    }
    return [expr {$scale * [dict get $units $key]}]
}

# the input and output pins of a cell read by ::reliq::liberty::cell, in the file's order; a pin
# of any other direction is refused
proc ::reliq::liberty::pin_directions {cell} {
    set inputs {}
    set outputs {}
    dict for {pin data} [dict get $cell pins] {
        switch -- [dict get $data direction] {
            input { lappend inputs $pin }
            output { lappend outputs $pin }
            default { error "[dict get $cell file]: pin $pin of [dict get $cell name] has direction [dict get $data direction], which RELIQ does not take" }
        }
    }
    return [list $inputs $outputs]
}
