# Cell function tests

source [file join [file dirname [info script]] helpers.tcl]

puts "logic: parsing Liberty functions"

test parse-mux2i "the mux2i function parses with its operators and brackets" -body {
    ::reliq::logic::parse "(!A0&!S) | (!A1&S)"
} -result {or {and {not {var A0}} {not {var S}}} {and {not {var A1}} {var S}}}

test parse-forms "juxtaposition, *, +, postfix ' and ^ are read with Liberty's precedence" -body {
    list [::reliq::logic::parse "A B + C'"] [::reliq::logic::parse "A*B^C"] [::reliq::logic::parse "A^B|C"]
} -result {{or {and {var A} {var B}} {not {var C}}} {xor {and {var A} {var B}} {var C}} {or {xor {var A} {var B}} {var C}}}

foreach {name text message} {
    open "(A&B" {function '(A&B': a '(' is not closed}
    double "A&&B" {function 'A&&B': '&' is not an operand}
    trailing "A B)" {function 'A B)': ')' is not expected here}
    character "A#B" {function 'A#B': character '#' at 2 is not understood}
    empty "" {function '': it ends where an operand is expected}
} {
    test parse-error-$name "a garbled function ($name) fails naming it" -body {
        ::reliq::logic::parse $text
    } -returnCodes error -result $message
}

test text-roundtrip "the written text of a tree has the same truth table" -body {
    set bad {}
    foreach function {"(!A0&!S) | (!A1&S)" "!A" "(!A) | (!B)" "!(A&B)" "A^B&C" "(A|B)&C" "A B + C'"} {
        set tree [::reliq::logic::parse $function]
        set again [::reliq::logic::parse [::reliq::logic::text $tree]]
        foreach state [::reliq::logic::assignments [::reliq::logic::inputs $tree]] {
            if {[::reliq::logic::evaluate $tree $state] != [::reliq::logic::evaluate $again $state]} {
                lappend bad $function $state
            }
        }
    }
    set bad
} -result {}

test evaluate-missing "a function input without a value fails" -body {
    ::reliq::logic::evaluate [::reliq::logic::parse "A&B"] {A 1}
} -returnCodes error -result {function input B has no value}

puts "logic: arcs and their side states"

test arcs-mux2i "mux2i_1: two states per input, S positive in one and negative in the other" -body {
    ::reliq::logic::arcs [::reliq::logic::parse "(!A0&!S) | (!A1&S)"] {A0 A1 S}
} -result {{A0 {A1 0 S 0} negative_unate} {A0 {A1 1 S 0} negative_unate} {A1 {A0 0 S 1} negative_unate} {A1 {A0 1 S 1} negative_unate} {S {A0 0 A1 1} negative_unate} {S {A0 1 A1 0} positive_unate}}

test arcs-nand2 "nand2_1: each input sensitized only by the other at 1" -body {
    ::reliq::logic::arcs [::reliq::logic::parse "(!A) | (!B)"] {A B}
} -result {{A {B 1} negative_unate} {B {A 1} negative_unate}}

test arcs-unknown-input "a function that reads a pin the cell lacks fails" -body {
    ::reliq::logic::arcs [::reliq::logic::parse "!C"] {A}
} -returnCodes error -result {function reads C, which is not an input of the cell (A)}

test when-and-sdf "when and sdf_cond texts of a side state" -body {
    list [::reliq::logic::when {A1 0 S 1}] [::reliq::logic::sdf_cond {A1 0 S 1}]
} -result {!A1&S {A1 == 1'b0 && S == 1'b1}}

finish
