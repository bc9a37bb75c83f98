package require tcltest 2.5
namespace import tcltest::*

set le_here [file dirname [file normalize [info script]]]
set le_root [file dirname $le_here]
set le_cases [file join $le_here cases le]
set le_size [file join $le_root le size.tcl]
source [file join $le_root le le.tcl]

# helpers

# Each entry is name value expected tolerance. Returns the names that miss, empty when all agree.
proc le_misses {checks} {
    set misses {}
    foreach {name value expected tolerance} $checks {
        if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
            lappend misses "$name = $value, expected $expected within $tolerance"
        }
    }
    return $misses
}

proc le_case {name} {
    file join $::le_cases $name
}

# Runs size.tcl in its own tclsh and returns exit code, stdout and stderr.
proc le_run {args} {
    close [file tempfile out_file le_out]
    close [file tempfile err_file le_err]
    set code 0
    if {[catch {exec [info nameofexecutable] $::le_size {*}$args > $out_file 2> $err_file} \
            message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code "exec failed: $message"
        }
    }
    set out [string trim [read [set channel [open $out_file]]]][close $channel]
    set err [string trim [read [set channel [open $err_file]]]][close $channel]
    file delete $out_file $err_file
    list $code $out $err
}

# name = value lines of a size.tcl run as a dict
proc le_values {out} {
    set values {}
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] {
        dict set values $name $value
    }
    return $values
}

proc le_sized {name} {
    zedet::le::size [zedet::le::read_path [le_case $name]]
}

# package

test le-package-require {package require finds zedet::le through le/pkgIndex.tcl} -body {
    exec [info nameofexecutable] << "lappend auto_path [list [file join $le_root le]]
        puts \[package require zedet::le\]"
} -result 0.1

# numbers

test le-parse-fraction {g and p may be numbers or fractions} -body {
    lmap text {4/3 5/3 " 1 / 2 " 2 1.5 1e1} {zedet::le::parse_number $text g}
} -match glob -result {1.333333333333333* 1.666666666666666* 0.5 2.0 1.5 10.0}

test le-parse-leading-zero {a leading zero is decimal, not octal} -body {
    lmap text {010 08 4/03} {zedet::le::parse_number $text g}
} -match glob -result {10.0 8.0 1.333333333333333*}

test le-parse-out-of-range {a number past double range fails} -body {
    zedet::le::parse_number 1e400 cout
} -returnCodes error -result {cout "1e400" is out of range}

test le-parse-word {a word is not a number} -body {
    zedet::le::parse_number four g
} -returnCodes error -result {g "four" is not a number or a fraction a/b}

test le-parse-zero-denominator {a fraction over zero fails} -body {
    zedet::le::parse_number 4/0 g
} -returnCodes error -result {g "4/0" divides by zero}

test le-parse-two-slashes {a/b/c is not a fraction} -body {
    zedet::le::parse_number 1/2/3 g
} -returnCodes error -result {g "1/2/3" is not a number or a fraction a/b}

test le-parse-empty {an empty value is not a number} -body {
    zedet::le::parse_number {} cin
} -returnCodes error -result {cin "" is not a number or a fraction a/b}

# Example 1
# The slide prints two decimals and truncates b (sqrt(5) = 2.236 is printed 2.23), so the sizes
# and EF are held to 0.01, one unit in the last printed digit. F, G and PE are exact fractions.

test le-example1-efforts {Logical Effort, slide Example 1: No branching: F = 5, G = 25/9, PE = 125/9 to 1e-9, EF = 1.93 to 0.01} -body {
    set result [le_sized example1.path]
    le_misses [list \
        F [dict get $result F] 5 1e-9 \
        G [dict get $result G] [expr {25 / 9.0}] 1e-9 \
        B [dict get $result B] 1 1e-9 \
        PE [dict get $result PE] [expr {125 / 9.0}] 1e-9 \
        EF [dict get $result EF] 1.93 0.01]
} -result {}

test le-example1-sizes {Logical Effort, slide Example 1: No branching: a = 1.93, b = 2.23, c = 2.59 to 0.01, input 1} -body {
    lassign [dict get [le_sized example1.path] cins] input a b c
    le_misses [list input $input 1 1e-9 a $a 1.93 0.01 b $b 2.23 0.01 c $c 2.59 0.01]
} -result {}

test le-example1-stage-count {Logical Effort, slide Example 1: No branching: N is the four listed stages although log4 PE = 1.90} -body {
    set result [le_sized example1.path]
    list [dict get $result N] [format %.2f [dict get $result log4_PE]]
} -result {4 1.90}

test le-example1-cli {Logical Effort, slide Example 1: No branching: size.tcl prints PE, N, EF and a, b, c to 0.01} -body {
    lassign [le_run [le_case example1.path]] code out err
    set values [le_values $out]
    list $code $err [lsort [dict keys $values]] [le_misses [list \
        PE [dict get $values PE] [expr {125 / 9.0}] 0.0001 \
        N [dict get $values N] 4 0 \
        EF [dict get $values EF] 1.93 0.01 \
        cin1 [dict get $values cin1] 1 0 \
        cin2 [dict get $values cin2] 1.93 0.01 \
        cin3 [dict get $values cin3] 2.23 0.01 \
        cin4 [dict get $values cin4] 2.59 0.01]]
} -result {0 {} {D EF N PE cin1 cin2 cin3 cin4 log4_PE} {}}

# Example 2
# The slide rounds EF = 128^(1/3) = 5.04 to 5, so EF is held to 0.05 of 5. z and y are printed
# to one decimal and held to 0.05, half a unit in that digit. D with the true EF is 21.12,
# because each of the three stages carries the 0.04 the slide dropped, so it is held to 0.15.

test le-example2-efforts {Logical Effort, slide Example 2 with Branching: LE = (4/3)^3, F = 9, B = 6, PE = 128 to 1e-9, EF = 5 to 0.05} -body {
    set result [le_sized example2.path]
    le_misses [list \
        G [dict get $result G] [expr {64 / 27.0}] 1e-9 \
        F [dict get $result F] 9 1e-9 \
        B [dict get $result B] 6 1e-9 \
        PE [dict get $result PE] 128 1e-9 \
        N [dict get $result N] 3 0 \
        EF [dict get $result EF] 5 0.05]
} -result {}

test le-example2-sizes {Logical Effort, slide Example 2 with Branching: z = 2.4C, y = 1.9C to 0.05, input C} -body {
    lassign [dict get [le_sized example2.path] cins] input y z
    le_misses [list input $input 1 1e-9 y $y 1.9 0.05 z $z 2.4 0.05]
} -result {}

test le-example2-delay {Logical Effort, slide Example 2 with Branching: D = 21 to 0.15 with the true EF 5.04} -body {
    le_misses [list D [dict get [le_sized example2.path] D] 21 0.15]
} -result {}

test le-example2-delay-rounded {Logical Effort, slide Example 2 with Branching: the slide's rounded EF gives D = 3·5 + 3·2 = 21 exactly} -body {
    zedet::le::path_delay 3 5 {2 2 2}
} -result 21

test le-example2-cli {Logical Effort, slide Example 2 with Branching: size.tcl prints PE = 128, EF = 5 to 0.05, D = 21 to 0.15, y and z to 0.05} -body {
    lassign [le_run [le_case example2.path]] code out err
    set values [le_values $out]
    list $code $err [le_misses [list \
        PE [dict get $values PE] 128 0 \
        N [dict get $values N] 3 0 \
        EF [dict get $values EF] 5 0.05 \
        D [dict get $values D] 21 0.15 \
        log4_PE [dict get $values log4_PE] 3.5 0 \
        cin1 [dict get $values cin1] 1 0 \
        cin2 [dict get $values cin2] 1.9 0.05 \
        cin3 [dict get $values cin3] 2.4 0.05]]
} -result {0 {} {}}

# Adding Branching

test le-branching-effort {Logical Effort, slide Adding Branching: F = 18 and B = 2 give PE = 36, not 18, and EF = 6} -body {
    set result [le_sized branching.path]
    le_misses [list \
        F [dict get $result F] 18 1e-9 \
        B [dict get $result B] 2 1e-9 \
        PE [dict get $result PE] 36 1e-9 \
        EF [dict get $result EF] 6 1e-9]
} -result {}

test le-branching-sizes {Logical Effort, slide Adding Branching: the 15 inverters come back from 90 at EF 6, which dropping B (EF 4.24, size 21.2) would miss} -body {
    lassign [dict get [le_sized branching.path] cins] first second
    le_misses [list first $first 5 1e-9 second $second 15 1e-9]
} -result {}

test le-branching-cli {Logical Effort, slide Adding Branching: size.tcl prints PE = 36 and EF = 6} -body {
    lassign [le_run [le_case branching.path]] code out err
    set values [le_values $out]
    list $code $err [dict get $values PE] [dict get $values EF] [dict get $values cin2]
} -result {0 {} 36 6 15}

test le-branching-default {a stage that gives no branch has branching effort 1} -body {
    set path [zedet::le::parse_path {cin 1 cout 4 stages {{g 1 p 1} {g 1 p 1 branch 3}}}]
    list [zedet::le::branching_effort $path] [lmap stage [dict get $path stages] {dict get $stage branch}]
} -result {3.0 {1.0 3.0}}

test le-branching-below-one {a branch under 1 cannot be a branching effort} -body {
    zedet::le::parse_path {cin 1 cout 4 stages {{g 1 p 1 branch 0.5}}}
} -returnCodes error -result {path: stage 1: branch must be at least 1, not 0.5}

# Driver chain

test le-driver-128 {Logical Effort, slide Method of Logical Effort: Summary: log4 128 = 3.5 rounds half up to 4 driver stages} -body {
    list [zedet::le::best_stage_count 128] [zedet::le::driver_stages 128]
} -result {3.5 4}

test le-driver-either-side-128 {Logical Effort, slide Method of Logical Effort: Summary: PE just below 128 gives 3 driver stages, just above gives 4} -body {
    list [zedet::le::driver_stages 127.99] [zedet::le::driver_stages 128.01]
} -result {3 4}

test le-driver-either-side-512 {Logical Effort, slide Method of Logical Effort: Summary: log4 512 = 4.5 rounds to 5, just below to 4} -body {
    list [zedet::le::driver_stages 511.99] [zedet::le::driver_stages 512] [zedet::le::driver_stages 512.01]
} -result {4 5 5}

test le-driver-at-least-one {a driver chain has at least one stage, whether log4 PE rounds to 0 or to 1} -body {
    list [zedet::le::driver_stages 1] [zedet::le::driver_stages 1.99] [zedet::le::driver_stages 2] \
        [zedet::le::driver_stages 7.99] [zedet::le::driver_stages 8]
} -result {1 1 1 1 2}

test le-driver-zero {a path effort of zero has no stage count} -body {
    zedet::le::driver_stages 0
} -returnCodes error -result {path effort must be a finite number above zero, not "0"}

test le-driver-word {a path effort that is a word fails} -body {
    zedet::le::driver_stages many
} -returnCodes error -result {path effort must be a finite number above zero, not "many"}

test le-driver-infinite {an infinite path effort fails rather than looping} -body {
    zedet::le::driver_stages Inf
} -returnCodes error -result {path effort must be a finite number above zero, not "Inf"}

test le-stage-effort-zero-stages {a path of no stages has no stage effort} -body {
    zedet::le::stage_effort 128 0
} -returnCodes error -result {stage count must be a whole number of at least 1, not "0"}

# Clamps
# Stage 3 of Example 2 sizes to 2.3811, so minimums of 2.39 and 2.38 sit just either side.

test le-clamp-just-above {a minimum just above the sized 2.3811 clamps stage 3 and re-sizes stage 2 for it} -body {
    lassign [le_run [le_case clamp_above.path]] code out err
    set values [le_values $out]
    list $code $err [regexp -all -inline -line {^clamp .*$} $out] [le_misses [list \
        EF [dict get $values EF] 5.03968 0.00001 \
        cin1 [dict get $values cin1] 1 0 \
        cin2 [dict get $values cin2] 1.89341 0.00001 \
        cin3 [dict get $values cin3] 2.39 0]]
} -result {0 {} {{clamp stage 3 cin 2.3811 -> 2.39}} {}}

test le-clamp-just-below {a minimum just below the sized 2.3811 leaves every stage as sized} -body {
    lassign [le_run [le_case clamp_below.path]] code out err
    set values [le_values $out]
    list $code $err [regexp -all -inline -line {^clamp .*$} $out] \
        [dict get $values cin2] [dict get $values cin3]
} -result {0 {} {} 1.88988 2.3811}

test le-clamp-two {every clamp is printed, from the output back, and the input stays at cin} -body {
    lassign [le_run [le_case clamp_two.path]] code out err
    set values [le_values $out]
    list $code $err [regexp -all -inline -line {^clamp .*$} $out] \
        [dict get $values cin1] [dict get $values cin2] [dict get $values cin3] \
        [dict get $values D_clamped]
} -result {0 {} {{clamp stage 3 cin 2.3811 -> 2.5} {clamp stage 2 cin 1.93649 -> 2}} 1 2 2.5 21.1333}

test le-clamp-delay {without a clamp the delay of the sizes equals N·EF + sum of p} -body {
    set result [le_sized example2.path]
    list [dict get $result clamps] [le_misses [list D_sized [dict get $result D_sized] \
        [dict get $result D] 1e-9]]
} -result {{} {}}

# Pin limit

test le-pin-exceeded {stage 1 at minimum widths 1.01 against cin 1 stops and names pin D} -body {
    le_run [le_case pin_exceeded.path]
} -result {1 {} {size.tcl: pin D is over its limit: stage 1 (nand2) has cin 1.01 at minimum widths and the pin allows 1}}

test le-pin-met {stage 1 at minimum widths equal to cin is within the pin limit and is not a clamp} -body {
    lassign [le_run [le_case pin_met.path]] code out err
    list $code $err [regexp -all -inline -line {^clamp .*$} $out] [dict get [le_values $out] cin1]
} -result {0 {} {} 1}

test le-pin-below {stage 1 at minimum widths 0.99 under cin 1 sizes normally} -body {
    set path [zedet::le::parse_path {pin D cin 1 cout 9 stages {
        {g 4/3 p 2 branch 2 cmin 0.99} {g 4/3 p 2 branch 3} {g 4/3 p 2}}}]
    set result [zedet::le::size $path]
    list [dict get $result clamps] [lindex [dict get $result cins] 0]
} -result {{} 1.0}

test le-pin-default-name {a path without a pin name reports the pin as input} -body {
    lassign [le_run [le_case pin_unnamed.path]] code out err
    list $code $out $err
} -result {1 {} {size.tcl: pin input is over its limit: stage 1 (nand2) has cin 1.2 at minimum widths and the pin allows 1}}

# Bad path files

test le-cli-missing {a missing path file fails} -body {
    le_run [le_case nothere.path]
} -result [list 1 {} "size.tcl: path file [file join $le_cases nothere.path] does not exist"]

test le-cli-garbled {a path file with an unbalanced brace fails} -body {
    le_run [le_case garbled.path]
} -result [list 1 {} "size.tcl: path file [file join $le_cases garbled.path] is not a Tcl dict of keys and values (unmatched open brace in dict)"]

test le-cli-empty {an empty path file fails} -body {
    le_run [le_case empty.path]
} -result [list 1 {} "size.tcl: path file [file join $le_cases empty.path] is empty"]

test le-cli-garbled-stage {a stage with a key but no value fails} -body {
    le_run [le_case garbled_stage.path]
} -result [list 1 {} "size.tcl: path file [file join $le_cases garbled_stage.path]: stage 2 is not a list of keys and values"]

test le-cli-bad-number {a g that is a word fails} -body {
    le_run [le_case bad_number.path]
} -result [list 1 {} "size.tcl: path file [file join $le_cases bad_number.path]: stage 1: g \"four\" is not a number or a fraction a/b"]

test le-cli-negative-cin {a negative input capacitance fails} -body {
    le_run [le_case negative_cin.path]
} -result [list 1 {} "size.tcl: path file [file join $le_cases negative_cin.path]: cin must be above zero, not -1"]

test le-cli-zero-cout {a zero load fails} -body {
    le_run [le_case zero_cout.path]
} -result [list 1 {} "size.tcl: path file [file join $le_cases zero_cout.path]: cout must be above zero, not 0"]

test le-cli-negative-cmin {a negative stage minimum fails} -body {
    le_run [le_case negative_cmin.path]
} -result [list 1 {} "size.tcl: path file [file join $le_cases negative_cmin.path]: stage 1: cmin must be above zero, not -0.5"]

test le-cli-no-g {a stage with no g fails} -body {
    le_run [le_case no_g.path]
} -result [list 1 {} "size.tcl: path file [file join $le_cases no_g.path]: stage 2 has no g"]

test le-cli-no-stages {a path of no stages fails} -body {
    le_run [le_case no_stages.path]
} -result [list 1 {} "size.tcl: path file [file join $le_cases no_stages.path] lists no stages"]

test le-cli-usage {size.tcl without a path file prints its usage} -body {
    le_run
} -result {2 {} {usage: tclsh le/size.tcl PATHFILE}}

test le-path-comments-only {a file of comments alone is empty} -body {
    zedet::le::parse_path "# nothing here\n   # nor here\n"
} -returnCodes error -result {path is empty}

test le-path-unknown-key {a misspelt key fails rather than being ignored} -body {
    zedet::le::parse_path {cin 1 cout 9 stages {{g 1 p 1}} branch 2}
} -returnCodes error -result {path has unknown key "branch" (known: cin, cout, stages, pin)}

test le-path-repeated-key {a key given twice fails} -body {
    zedet::le::parse_path {cin 1 cout 9 cin 2 stages {{g 1 p 1}}}
} -returnCodes error -result {path gives a key more than once}

test le-path-pin-two-words {a pin name of two words fails} -body {
    zedet::le::parse_path {pin {D CLK} cin 1 cout 9 stages {{g 1 p 1}}}
} -returnCodes error -result {path has a pin name that is empty or not one word}

test le-path-no-cout {a path without cout fails} -body {
    zedet::le::parse_path {cin 1 stages {{g 1 p 1}}}
} -returnCodes error -result {path has no cout}

test le-stage-no-p {a stage with no p fails} -body {
    zedet::le::parse_path {cin 1 cout 9 stages {{gate inv g 1}}}
} -returnCodes error -result {path: stage 1 has no p}

test le-stage-zero-g {a stage with g = 0 fails} -body {
    zedet::le::parse_path {cin 1 cout 9 stages {{gate inv g 0 p 1}}}
} -returnCodes error -result {path: stage 1: g must be above zero, not 0}

cleanupTests
