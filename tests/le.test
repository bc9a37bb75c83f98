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

test le-clamp-middle {Example 2 with stage 2 clamped from 1.88988 to 3: stage 1 takes effort 8 and stages 2 and 3 share their own path effort at EF 4} -body {
    # Ahead of the clamp, stage 1 drives 2·3 = 6 with g = 4/3, so its effort is 4/3·6/1 = 8.
    # After it, stages 2 and 3 run from 3 into 9: PE = (4/3)^2·3·9/3 = 16, EF = 4, and
    # stage 3 = 4/3·9/4 = 3. D = 8 + 4 + 4 + 3·2 = 22.
    lassign [le_run [le_case clamp_middle.path]] code out err
    set values [le_values $out]
    list $code $err [regexp -all -inline -line {^(?:clamp|release) .*$} $out] [le_misses [list \
        cin1 [dict get $values cin1] 1 0 \
        cin2 [dict get $values cin2] 3 0 \
        cin3 [dict get $values cin3] 3 1e-5 \
        effort1 [dict get $values effort1] 8 1e-5 \
        effort2 [dict get $values effort2] 4 1e-5 \
        effort3 [dict get $values effort3] 4 1e-5 \
        D_clamped [dict get $values D_clamped] 22 1e-5]]
} -result {0 {} {{clamp stage 2 cin 1.88988 -> 3}} {}}

test le-clamp-middle-inside {stage 2 with a minimum just under its sized 1.88988 is not clamped and stage 3 keeps 2.3811} -body {
    set path [zedet::le::parse_path {cin 1 cout 9 stages {
        {g 4/3 p 2 branch 2} {g 4/3 p 2 branch 3 cmin 1.889} {g 4/3 p 2}}}]
    set result [zedet::le::size $path]
    list [dict get $result clamps] [lmap size [dict get $result cins] {format %.4f $size}]
} -result {{} {1.0000 1.8899 2.3811}}

test le-clamp-middle-past {stage 2 with a minimum just over its sized 1.88988 is clamped and stage 3 is re-sized from it} -body {
    # After the clamp, stages 2 and 3 run from 1.89 into 9: EF = sqrt((4/3)^2·3·9/1.89) = 5.0395,
    # and stage 3 = 4/3·9/5.0395 = 2.3812.
    set path [zedet::le::parse_path {cin 1 cout 9 stages {
        {g 4/3 p 2 branch 2} {g 4/3 p 2 branch 3 cmin 1.89} {g 4/3 p 2}}}]
    set result [zedet::le::size $path]
    list [llength [dict get $result clamps]] [lmap size [dict get $result cins] {format %.4f $size}]
} -result {1 {1.0000 1.8900 2.3812}}

test le-clamp-release {stage 3 clamped first to 2.39 is released when stage 2's clamp to 3 sizes it at 3} -body {
    lassign [le_run [le_case clamp_release.path]] code out err
    set values [le_values $out]
    list $code $err [regexp -all -inline -line {^(?:clamp|release) .*$} $out] \
        [dict get $values cin2] [dict get $values cin3] [dict get $values D_clamped]
} -result {0 {} {{clamp stage 2 cin 1.89341 -> 3} {release stage 3 cin 2.39 -> 3}} 3 3 22}

# Fixed loads

test le-fixed-load {Two inverters into 16 with 3 fixed between them: EF^2 = 3·EF + 16 gives EF = (3 + sqrt 73)/2 = 5.77200, stage 2 = EF - 3} -body {
    set result [le_sized fixed_load.path]
    set EF [expr {(3 + sqrt(73)) / 2}]
    le_misses [list \
        EF [dict get $result EF] $EF 1e-9 \
        PE [dict get $result PE] [expr {$EF ** 2}] 1e-9 \
        cin2 [lindex [dict get $result cins] 1] [expr {$EF - 3}] 1e-9 \
        effort1 [lindex [dict get $result efforts] 0] $EF 1e-9 \
        effort2 [lindex [dict get $result efforts] 1] $EF 1e-9 \
        D [dict get $result D] [expr {2 * $EF + 2}] 1e-9 \
        D_sized [dict get $result D_sized] [expr {2 * $EF + 2}] 1e-9]
} -result {}

test le-fixed-load-cli {size.tcl prints the fixed-load sizes} -body {
    lassign [le_run [le_case fixed_load.path]] code out err
    set values [le_values $out]
    list $code $err [dict get $values EF] [dict get $values cin2] [dict get $values N]
} -result {0 {} 5.772 2.772 2}

# Least delay

test le-least-delay {Two inverters into 16 with 3 fixed: D = c2 + 3 + 16/c2 is least at c2 = 4, efforts 7 and 4, D = 13 against 13.544 at equal effort} -body {
    set result [le_sized least_delay.path]
    le_misses [list \
        cin2 [lindex [dict get $result cins] 1] 4.0 1e-9 \
        effort1 [lindex [dict get $result efforts] 0] 7.0 1e-9 \
        effort2 [lindex [dict get $result efforts] 1] 4.0 1e-9 \
        D_sized [dict get $result D_sized] 13.0 1e-9 \
        D [dict get $result D] [expr {3 + sqrt(73) + 2}] 1e-9]
} -result {}

test le-least-delay-beats-equal {the least-delay sizes give less delay than equal effort on the same path} -body {
    set least [dict get [le_sized least_delay.path] D_sized]
    set equal [dict get [le_sized fixed_load.path] D_sized]
    expr {$least < $equal - 0.5}
} -result 1

test le-least-delay-no-fixed {with no fixed load least delay is equal effort: Example 1 sizes agree to 1e-9} -body {
    set text [string map {"cin 1" "rule minimum_delay\ncin 1"} [read [set channel [open [le_case example1.path]]]]][close $channel]
    set least [dict get [zedet::le::size [zedet::le::parse_path $text]] cins]
    set equal [dict get [le_sized example1.path] cins]
    set misses {}
    foreach a $least b $equal {
        if {abs($a - $b) > 1e-9} { lappend misses $a $b }
    }
    list [llength $least] $misses
} -result {4 {}}

test le-least-delay-clamp {a stage clamped at equal effort stays clamped, and the segment before it takes least delay} -body {
    # Stage 3 (cmin 2) splits the path. Stages 1 and 2 then drive 2 with 3 fixed on node 1:
    # D = c2 + 3 + 2/c2 is least at c2 = sqrt(2) = 1.4142.
    set path [zedet::le::parse_path {rule minimum_delay cin 1 cout 2 stages {
        {g 1 p 1 fixed 3} {g 1 p 1} {g 1 p 1 cmin 2}}}]
    set result [zedet::le::size $path]
    list [llength [dict get $result clamps]] [lmap size [dict get $result cins] {format %.4f $size}]
} -result {1 {1.0000 1.4142 2.0000}}

test le-least-delay-cli {size.tcl names the rule and prints the sized delay} -body {
    lassign [le_run [le_case least_delay.path]] code out err
    set values [le_values $out]
    list $code $err [dict get $values rule] [dict get $values cin2] [dict get $values D_sized]
} -result {0 {} minimum_delay 4 13}

test le-rule-unknown {a rule the sizer does not know fails} -body {
    zedet::le::parse_path {rule fastest cin 1 cout 16 stages {{g 1 p 1} {g 1 p 1}}}
} -returnCodes error -result {path has rule "fastest" (known: equal_effort, minimum_delay)}

test le-fixed-load-zero {a fixed load of 0 sizes as none: 16 over two stages is EF 4} -body {
    set result [zedet::le::size [zedet::le::parse_path {cin 1 cout 16 stages {{g 1 p 1 fixed 0} {g 1 p 1}}}]]
    list [dict get $result PE] [dict get $result EF] [lindex [dict get $result cins] 1]
} -result {16.0 4.0 4.0}

test le-fixed-load-last {a fixed load of 4 on the last stage adds to a cout of 12} -body {
    set result [zedet::le::size [zedet::le::parse_path {cin 1 cout 12 stages {{g 1 p 1} {g 1 p 1 fixed 4}}}]]
    le_misses [list EF [dict get $result EF] 4 1e-9 cin2 [lindex [dict get $result cins] 1] 4 1e-9]
} -result {}

test le-fixed-load-tiny {a fixed load just over 0 moves EF just over 4} -body {
    set result [zedet::le::size [zedet::le::parse_path {cin 1 cout 16 stages {{g 1 p 1 fixed 1e-6} {g 1 p 1}}}]]
    set EF [dict get $result EF]
    list [expr {$EF > 4}] [expr {$EF < 4.000001}]
} -result {1 1}

test le-fixed-load-negative {a fixed load below zero fails} -body {
    zedet::le::parse_path {cin 1 cout 16 stages {{g 1 p 1 fixed -0.001} {g 1 p 1}}}
} -returnCodes error -result {path: stage 1: fixed must not be negative, not -0.001}

test le-fixed-load-word {a fixed load that is a word fails} -body {
    zedet::le::parse_path {cin 1 cout 16 stages {{g 1 p 1 fixed wire} {g 1 p 1}}}
} -returnCodes error -result {path: stage 1: fixed "wire" is not a number or a fraction a/b}

test le-report-log4-beside-n {the report prints log4 PE on the line after N} -body {
    lassign [le_run [le_case example1.path]] code out err
    lrange [split $out \n] 1 2
} -result {{N = 4} {log4_PE = 1.89793}}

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
} -returnCodes error -result {path has unknown key "branch" (known: cin, cout, stages, pin, rule)}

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

# Cell sizing
# buffer.tcl with round-number fits: the unit inverter takes 2 fF on 0.5 + 1.5 um of gate, so
# a unit of capacitance is 2 fF, its widths per unit are 0.5 and 1.5 um, and a gate load is
# 1 fF per um. The pin allows 2 fF, so stage 1 is 1 unit.

source [file join $le_root le cell.tcl]

set le_leaves {unit_inv {{key N type nfet gate A width 0.5} {key P type pfet gate A width 1.5}}}

proc le_buffer {{topology buffer.tcl} {limit 2.0}} {
    zedet::le::size_cell [zedet::cells::load_topology [le_case $topology]] \
        [zedet::le::read_fits [le_case buffer_fits.tcl]] $::le_leaves [list A $limit]
}

proc le_buffer_table {} {
    set topology [zedet::cells::load_topology [le_case buffer.tcl]]
    set result [zedet::le::size_cell $topology [zedet::le::read_fits [le_case buffer_fits.tcl]] \
        $::le_leaves {A 2.0}]
    zedet::le::stage_table $topology [dict create width [dict get $result widths]] \
        [zedet::le::read_fits [le_case buffer_fits.tcl]] $::le_leaves
}

test le-cell-buffer {X carries 6 fF of wire and the minimum tap (0.78 um, 0.78 fF): 3.39 units fixed, EF^2 = 3.39 EF + 16, EF = 6.03931, stage 2 = EF - 3.39 = 2.64931} -body {
    set result [le_buffer]
    set EF [expr {(3.39 + sqrt(3.39 ** 2 + 64)) / 2}]
    set exact [dict get $result exact]
    list [dict get $result widths] [le_misses [list \
        EF [dict get $result results a_to_y EF] $EF 1e-9 \
        b_n [dict get $exact b_n] [expr {0.5 * ($EF - 3.39)}] 1e-9 \
        b_p [dict get $exact b_p] [expr {1.5 * ($EF - 3.39)}] 1e-9]]
} -result {{a_n 0.500 a_p 1.500 b_n 1.325 b_p 3.975 t_n 0.360 t_p 0.420} {}}

test le-cell-pin-just-inside {a pin limit of 1.44 fF equals stage 1 at its minimum (0.72 units, a_n at 0.36) and sizes} -body {
    dict get [le_buffer buffer.tcl 1.44] widths
} -result {a_n 0.360 a_p 1.080 b_n 1.050 b_p 3.150 t_n 0.360 t_p 0.420}

test le-cell-pin-just-past {a pin limit of 1.439 fF is under stage 1 at its minimum and stops the sizer, naming the pin} -body {
    le_buffer buffer.tcl 1.439
} -returnCodes error -result {pin A is over its limit: stage 1 (unit_inv A) takes 1.440 fF at minimum widths with its wiring and the pin allows 1.439 fF}

proc le_buffer_wired {wire limit} {
    set topology [zedet::cells::load_topology [le_case buffer.tcl]]
    dict set topology paths a_to_y pin_wire $wire
    zedet::le::size_cell $topology [zedet::le::read_fits [le_case buffer_fits.tcl]] $::le_leaves [list A $limit]
}

test le-cell-pin-wire-inside {0.06 fF of pin wiring under a 1.50 fF limit leaves exactly the 1.44 fF that stage 1 takes at its minimum} -body {
    dict get [le_buffer_wired 0.06 1.50] widths
} -result {a_n 0.360 a_p 1.080 b_n 1.050 b_p 3.150 t_n 0.360 t_p 0.420}

test le-cell-pin-wire-past {0.061 fF of pin wiring under the same limit leaves too little and stops the sizer} -body {
    le_buffer_wired 0.061 1.50
} -returnCodes error -result {pin A is over its limit: stage 1 (unit_inv A) takes 1.501 fF at minimum widths with its wiring and the pin allows 1.500 fF}

test le-cell-pin-wire-whole {pin wiring as large as the limit leaves nothing for gates} -body {
    le_buffer_wired 1.5 1.50
} -returnCodes error -result {pin A is over its limit: its wiring of 1.5 fF leaves nothing of 1.500 fF for gates}

test le-cell-pin-wire-negative {negative pin wiring fails} -body {
    le_buffer_wired -0.01 1.50
} -returnCodes error -result {path a_to_y: pin_wire "-0.01" is not a number of fF of at least zero}

test le-cell-pin-no-limit {a path whose pin has no limit fails} -body {
    zedet::le::size_cell [zedet::cells::load_topology [le_case buffer.tcl]] \
        [zedet::le::read_fits [le_case buffer_fits.tcl]] $::le_leaves {D 2.0}
} -returnCodes error -result {path a_to_y: pin A has no limit}

test le-cell-unlisted-load {a gate on a stage's node that is neither the next stage nor a listed load fails} -body {
    le_buffer buffer_unlisted.tcl
} -returnCodes error -result {path a_to_y, stage 1: device t_p (t_p) on X is neither the next stage's input nor a listed load}

test le-cell-load-twice {a load listed more often than devices carry it fails} -body {
    le_buffer buffer_twice.tcl
} -returnCodes error -result {path a_to_y, stage 1: X has a listed load of t_p that no device gated by X accounts for}

test le-cell-key-unset {a size key that no stage sets and the minimum does not hold fails} -body {
    le_buffer buffer_unset.tcl
} -returnCodes error -result {size key t_p is set by no path stage and is not held at the minimum}

test le-cell-missing-fit {fits without the stage's gate pin fail, naming the corner} -body {
    zedet::le::size_cell [zedet::cells::load_topology [le_case buffer.tcl]] \
        {corner hand tau_ps 10 cin_inv_fF 2.0 gate {}} $::le_leaves {A 2.0}
} -returnCodes error -result {the fits at hand have no unit_inv pin A}

test le-cell-fits-missing {a missing fits file fails} -body {
    zedet::le::read_fits [le_case nothere_fits.tcl]
} -returnCodes error -result "fits file [le_case nothere_fits.tcl] does not exist"

set le_scratch [file join $le_root build tests le]
file mkdir $le_scratch

test le-cell-fits-garbled {a fits file without cin_inv_fF fails} -body {
    set path [file join $le_scratch no_cin_fits.tcl]
    set channel [open $path w]
    puts $channel "dict set fits corner hand\ndict set fits tau_ps 10\ndict set fits gate {}"
    close $channel
    zedet::le::read_fits $path
} -returnCodes error -result "fits file [file join $le_scratch no_cin_fits.tcl] has no \"cin_inv_fF\" key"

test le-cell-stage-table {stage 2 of the sized buffer as drawn (1.325 in three 0.445 fingers, 3.975 in four 0.995 fingers): cin 2·(1.335 + 3.98)/2 = 5.315 fF, cout 32 fF, h = 6.0207} -body {
    set row [lindex [dict get [le_buffer_table] a_to_y] 1]
    list [lsort [dict keys $row]] [dict get $row path] [dict get $row stage] [dict get $row from] \
        [dict get $row to] [le_misses [list \
        cin_fF [dict get $row cin_fF] 5.315 1e-9 \
        cout_fF [dict get $row cout_fF] 32 1e-9 \
        h [dict get $row h] [expr {32 / 5.315}] 1e-9]]
} -result {{cin_fF cout_fF from g g_fall g_rise gate h p p_fall p_rise path pin stage tau_ps to} a_to_y 2 X Y {}}

test le-cell-stage-table-fixed {stage 1 drives stage 2 (5.315 fF), the tap (0.78 fF) and 6 fF of wire: 12.095 fF} -body {
    set row [lindex [dict get [le_buffer_table] a_to_y] 0]
    le_misses [list cin_fF [dict get $row cin_fF] 2 1e-9 cout_fF [dict get $row cout_fF] 12.095 1e-9]
} -result {}

test le-stage-delay {d = tau (g h + p): h = 32/5.315 with tau 10 ps gives 80.21 ps mean, 96.25 ps rise (g 1.2, p 2.4), 64.17 ps fall (g 0.8, p 1.6)} -body {
    set row [lindex [dict get [le_buffer_table] a_to_y] 1]
    set h [expr {32 / 5.315}]
    le_misses [list \
        mean [zedet::le::stage_delay $row] [expr {10 * ($h + 2)}] 1e-9 \
        rise [zedet::le::stage_delay $row rise] [expr {10 * (1.2 * $h + 2.4)}] 1e-9 \
        fall [zedet::le::stage_delay $row fall] [expr {10 * (0.8 * $h + 1.6)}] 1e-9]
} -result {}

test le-stage-delay-hand {a stage of h 2, g 2 and p 3 at tau 5 ps is 35 ps, and its unequal edges come back in their own order} -body {
    set stage {h 2 g 2 p 3 g_rise 3 p_rise 4 g_fall 1 p_fall 2 tau_ps 5}
    list [zedet::le::stage_delay $stage] [zedet::le::stage_delay $stage rise] [zedet::le::stage_delay $stage fall]
} -result {35.0 50.0 20.0}

test le-stage-delay-edge {an edge other than mean, rise or fall fails} -body {
    zedet::le::stage_delay {h 2 g 2 p 3 tau_ps 5} up
} -returnCodes error -result {edge "up" is not one of mean, rise, fall}

test le-stage-delay-missing {a stage without its edge fit fails} -body {
    zedet::le::stage_delay {h 2 g 2 p 3 tau_ps 5} rise
} -returnCodes error -result {stage has no number for g_rise}

test le-predict-path {a path delay is the sum of its stage delays at their own edges} -body {
    set first {h 1 g 1 p 1 g_rise 2 p_rise 1 g_fall 1 p_fall 0 tau_ps 10}
    set second {h 2 g 1 p 1 g_rise 1 p_rise 2 g_fall 3 p_fall 1 tau_ps 10}
    list [zedet::le::predict_path [list $first $second]] \
        [zedet::le::predict_path [list $first $second] {rise fall}] \
        [zedet::le::predict_path [list $first $second] {fall rise}]
} -result {50.0 100.0 50.0}

test le-stage-edges-merge {CLK to Q: the clock pair follows CLK and the merge onward follows Q} -body {
    list [zedet::le::stage_edges 5 3 rise rise] [zedet::le::stage_edges 5 3 rise fall] \
        [zedet::le::stage_edges 5 3 fall rise]
} -result {{fall rise rise fall rise} {fall rise fall rise fall} {rise fall rise fall rise}}

test le-stage-edges-plain {without a merge the edges alternate from the input} -body {
    list [zedet::le::stage_edges 1 0 rise rise] [zedet::le::stage_edges 3 0 fall rise]
} -result {fall {rise fall rise}}

test le-stage-edges-bad {an edge that is not rise or fall fails} -body {
    zedet::le::stage_edges 3 0 high rise
} -returnCodes error -result {edge "high" is not rise or fall}

# Width rounding

test le-round-nfet {nfet widths of 0.36, 0.415, 0.42, 0.70, 0.78 and 0.80 um: only 0.415 is raised, to 0.42} -body {
    lmap width {0.36 0.415 0.42 0.70 0.78 0.80} {lindex [zedet::le::round_width nfet $width] 0}
} -result {0.360 0.420 0.420 0.700 0.780 0.800}

test le-round-band-edges {0.3612 rounds to 0.36 and stays, 0.3626 rounds to 0.365 and is raised to 0.42} -body {
    list [zedet::le::round_width nfet 0.3612] [lindex [zedet::le::round_width nfet 0.3626] 0] \
        [llength [lindex [zedet::le::round_width nfet 0.3626] 1]]
} -result {{0.360 {}} 0.420 1}

test le-round-down {a pin stage width rounds down, and 0.4199 down is 0.415, which is raised to 0.42} -body {
    list [lindex [zedet::le::round_width pfet 0.8138 down] 0] [lindex [zedet::le::round_width pfet 0.8138] 0] \
        [lindex [zedet::le::round_width nfet 0.4199 down] 0] [lindex [zedet::le::round_width nfet 0.36 down] 0]
} -result {0.810 0.815 0.420 0.360}

test le-round-minimum {widths under the template minimum are raised to it, with a note} -body {
    list [zedet::le::round_width nfet 0.30] [zedet::le::round_width pfet 0.4175] \
        [zedet::le::round_width pfet 0.4176]
} -result {{0.360 {{under the template minimum 0.36 um}}} {0.420 {}} {0.420 {}}}

test le-round-pfet-minimum {a pfet one grid step under its minimum is raised to 0.42} -body {
    zedet::le::round_width pfet 0.415
} -result {0.420 {{under the template minimum 0.42 um}}}

test le-round-bad {a width that is not a number fails} -body {
    zedet::le::round_width nfet 0.4x
} -returnCodes error -result {width "0.4x" is not a positive number of um}

# Liberty and kit netlist readers

test le-liberty-pins {the pins' own capacitance in fF, not rise, fall or a nested group's, whichever comes first} -body {
    list [zedet::le::liberty_pin_cap [le_case reference.lib] ref_dff CLK] \
        [zedet::le::liberty_pin_cap [le_case reference.lib] ref_dff D] \
        [zedet::le::liberty_pin_cap [le_case reference.lib] ref_dff_2 CLK]
} -result {1.794 1.678 3.0}

test le-liberty-ff {a Liberty in ff units gives the same figure} -body {
    zedet::le::liberty_pin_cap [le_case reference_ff.lib] ref_dff CLK
} -result 1.794

test le-liberty-kit {the kit's tt Liberty gives dfxtp_1 CLK 1.794 fF and D 1.678 fF} -body {
    set lib [zedet::le::expand $zedet::le::kit_liberty]
    list [zedet::le::liberty_pin_cap $lib sky130_fd_sc_hd__dfxtp_1 CLK] \
        [zedet::le::liberty_pin_cap $lib sky130_fd_sc_hd__dfxtp_1 D]
} -result {1.794 1.678}

test le-liberty-missing {a missing Liberty fails} -body {
    zedet::le::liberty_pin_cap [le_case nothere.lib] ref_dff CLK
} -returnCodes error -result "Liberty [le_case nothere.lib] does not exist"

test le-liberty-garbled {a Liberty cut off inside the cell fails} -body {
    zedet::le::liberty_pin_cap [le_case reference_garbled.lib] ref_dff CLK
} -returnCodes error -result "Liberty [le_case reference_garbled.lib]: the cell group ref_dff is not closed"

test le-liberty-no-unit {a Liberty without a capacitance unit fails} -body {
    zedet::le::liberty_pin_cap [le_case reference_no_unit.lib] ref_dff CLK
} -returnCodes error -result "Liberty [le_case reference_no_unit.lib] gives no capacitive_load_unit in ff or pf"

test le-liberty-no-pin {a pin the cell does not have fails} -body {
    zedet::le::liberty_pin_cap [le_case reference.lib] ref_dff RESET_B
} -returnCodes error -result "Liberty [le_case reference.lib], cell ref_dff has no pin RESET_B"

test le-liberty-no-capacitance {a pin without a capacitance fails} -body {
    zedet::le::liberty_pin_cap [le_case reference.lib] ref_dff Q
} -returnCodes error -result "Liberty [le_case reference.lib], cell ref_dff, pin Q has no capacitance"

test le-kit-leaf {a kit subcircuit gives its devices' types, gates and widths in um} -body {
    zedet::le::kit_leaf [le_case kit_cells.spice] unit_inv
} -result {{key X0 type nfet gate A width 0.65} {key X1 type pfet gate A width 1.0}}

test le-kit-leaf-inv {the kit's inv_1 is nfet 0.65 and pfet 1.00 um} -body {
    zedet::le::kit_leaf [zedet::le::expand $zedet::le::kit_netlist] sky130_fd_sc_hd__inv_1
} -result {{key X0 type nfet gate A width 0.65} {key X1 type pfet gate A width 1.0}}

test le-kit-leaf-no-width {a device without a width fails} -body {
    zedet::le::kit_leaf [le_case kit_cells.spice] no_width
} -returnCodes error -result "kit netlist [le_case kit_cells.spice]: no_width device X0 has no width that can be read"

test le-kit-leaf-missing {a subcircuit the netlist does not hold fails} -body {
    zedet::le::kit_leaf [le_case kit_cells.spice] nothere
} -returnCodes error -result "kit netlist [le_case kit_cells.spice] has no subcircuit nothere"

# Topology A through size_cell.tcl

proc le_size_cell {args} {
    close [file tempfile out_file le_out]
    close [file tempfile err_file le_err]
    set here [pwd]
    cd $::le_root
    set code 0
    if {[catch {exec [info nameofexecutable] le/size_cell.tcl {*}$args > $out_file 2> $err_file} \
            message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "exec failed: $message"}]
    }
    cd $here
    set out [string trim [read [set channel [open $out_file]]]][close $channel]
    set err [string trim [read [set channel [open $err_file]]]][close $channel]
    file delete $out_file $err_file
    list $code $out $err
}

set le_sized_file [file join $le_scratch zedet_sc_hd__detff_tg_1.tcl]
file delete $le_sized_file

test le-topology-a {Topology A sizes at ss_125C_1v60 into a sizes file that names its generator and inputs} -body {
    lassign [le_size_cell zedet_sc_hd__detff_tg_1 cells/topology/detff_tg.tcl ss_125C_1v60 \
        $le_sized_file] code out err
    set lines [split [read [set channel [open $le_sized_file]]][close $channel] \n]
    list $code $err [string match "# Generated by le/size_cell.tcl at ss_125C_1v60 from cells/topology/detff_tg.tcl, views/fits/ss_125C_1v60.tcl, views/fits/tt_027C_1v80.tcl, *" \
        [lindex $lines 0]] [lindex $lines 1]
} -result {0 {} 1 {dict set sizes status sized}}

test le-topology-a-widths {every size key of Topology A has a width on the grid, at or over its minimum and out of the nfet band} -body {
    set topology [zedet::cells::load_topology [file join $le_root cells topology detff_tg.tcl]]
    set sizes [zedet::cells::load_sizes $le_sized_file]
    set bad {}
    dict for {key type} [zedet::le::size_keys $topology] {
        if {![dict exists $sizes width $key]} {
            lappend bad "$key has no width"
            continue
        }
        set width [dict get $sizes width $key]
        set steps [expr {$width / 0.005}]
        if {abs($steps - round($steps)) > 1e-6} { lappend bad "$key $width is off the grid" }
        if {$width < [hd::get ${type}_min] - 1e-9} { lappend bad "$key $width is under the minimum" }
        if {$type eq "nfet" && $width > 0.36 + 1e-9 && $width < 0.42 - 1e-9} { lappend bad "$key $width is in the nfet band" }
    }
    list [dict get $sizes status] $bad
} -result {sized {}}

test le-topology-a-pins {the CLK and D pins of the sized Topology A are within 1.1 times dfxtp_1's pins at tt_027C_1v80} -body {
    set topology [zedet::cells::load_topology [file join $le_root cells topology detff_tg.tcl]]
    set sizes [zedet::cells::load_sizes $le_sized_file]
    set fits [zedet::le::read_fits [file join $le_root views fits tt_027C_1v80.tcl]]
    set table [zedet::le::stage_table $topology $sizes $fits]
    set lib [zedet::le::expand $zedet::le::kit_liberty]
    set over {}
    foreach path {clk_to_q d_to_sr} pin {CLK D} {
        set cin [dict get [lindex [dict get $table $path] 0] cin_fF]
        set limit [expr {1.1 * [zedet::le::liberty_pin_cap $lib sky130_fd_sc_hd__dfxtp_1 $pin]}]
        if {$cin > $limit} { lappend over "$pin $cin > $limit" }
    }
    set over
} -result {}

test le-topology-a-keepers {the keepers stay at the template minimum} -body {
    set sizes [zedet::cells::load_sizes $le_sized_file]
    list [dict get $sizes width keep_n] [dict get $sizes width keep_p]
} -result {0.36 0.42}

test le-topology-a-schematic {the schematic writer reads the sized file and writes all 30 devices or their fingers} -body {
    set topology [zedet::cells::load_topology [file join $le_root cells topology detff_tg.tcl]]
    set sizes [zedet::cells::load_sizes $le_sized_file]
    set text [zedet::cells::netlist zedet_sc_hd__detff_tg_1 $topology $sizes]
    expr {[llength [lsearch -all -regexp [split $text \n] {^X}]] >= 30}
} -result 1

test le-topology-a-report {the report gives N with log4 PE, every clamp and every fold} -body {
    lassign [le_size_cell zedet_sc_hd__detff_tg_1 cells/topology/detff_tg.tcl ss_125C_1v60 \
        $le_sized_file] code out err
    list $code [regexp -line {^  N = 5$} $out] [regexp -line {^  log4_PE = } $out] \
        [expr {[regexp -all -line {^  clamp stage } $out] > 0}] \
        [expr {[regexp -all -line {^  fold } $out] > 0 || [regexp -line {^  no device is folded$} $out]}]
} -result {0 1 1 1 1}

test le-size-cell-no-paths {a topology without paths fails, naming the cell} -body {
    le_size_cell zedet_sc_hd__clkinv_1 cells/topology/clkinv.tcl ss_125C_1v60 \
        [file join $le_scratch clkinv.tcl]
} -result {1 {} {size_cell: zedet_sc_hd__clkinv_1: the topology has no "paths" key}}

test le-size-cell-no-corner {a corner without committed fits fails, naming the file} -body {
    le_size_cell zedet_sc_hd__detff_tg_1 cells/topology/detff_tg.tcl nocorner \
        [file join $le_scratch nocorner.tcl]
} -result {1 {} {size_cell: zedet_sc_hd__detff_tg_1: fits file views/fits/nocorner.tcl does not exist}}

test le-size-cell-usage {size_cell.tcl without its four arguments prints its usage} -body {
    le_size_cell zedet_sc_hd__detff_tg_1
} -result {2 {} {usage: tclsh le/size_cell.tcl CELL TOPOLOGY CORNER OUT}}

# Share of a stage on its input net
# A leaf select S gates a 0.36 um n and a 0.42 um p. A stage entered at one clock holds only
# its n gate there, so its share is 0.36 / 0.78.

set le_share_leaves {
    tg {{key pass_n type nfet gate S width 0.36} {key pass_p type pfet gate S width 0.42}
        {key inv_n type nfet gate A width 0.42}}
}

proc le_share {input sets {devices {}}} {
    if {$devices eq ""} {
        set devices {a_n nfet Y CKP X a_n  a_p pfet Y CKN X a_p  b_p pfet Y CKP X a_p}
    }
    zedet::le::stage_share [dict create from CKP to Y gate tg pin S input $input sets $sets] \
        [dict create devices $devices] $::le_share_leaves
}

test le-share-one-clock {a transmission gate with only its n gate on the input net has the n share} -body {
    format %.6f [le_share {a_n} {a_n pass_n a_p pass_p}]
} -result [format %.6f [expr {0.36 / 0.78}]]

test le-share-both-gates {n and p gates both on the input net, as in Topology A's merge, give exactly 1} -body {
    le_share {a_n b_p} {a_n pass_n a_p pass_p}
} -result 1.0

test le-share-past-one {input devices just past the pin's leaf width give a share just over 1} -body {
    set leaves $::le_share_leaves
    dict set ::le_share_leaves tg {{key pass_n type nfet gate S width 0.36} {key pass_p type pfet gate S width 0.42}
        {key wide type nfet gate A width 0.7800000018}}
    expr {[le_share {a_n} {a_n wide}] > 1.0}
} -cleanup {
    set ::le_share_leaves $leaves
} -result 1

test le-share-branch {an n clock device and another inverter's p clock device on one net, as in Topology B's merge} -body {
    set leaves $::le_share_leaves
    dict set ::le_share_leaves clk {{key clock_n type nfet gate CLK width 0.36} {key clock_p type pfet gate CLK_N width 0.42}}
    format %.4f [zedet::le::stage_share [dict create from CKP to M gate clk pin CLK input {m_n f_p} \
        sets {m_n clock_n f_p clock_p}] \
        [dict create devices {m_n nfet M CKP X m_n  f_p pfet M CKP X f_p}] $::le_share_leaves]
} -cleanup {
    set ::le_share_leaves $leaves
} -result 2.1667

test le-share-just-inside {input devices within 1e-9 of the pin's leaf width give exactly 1} -body {
    set leaves $::le_share_leaves
    dict set ::le_share_leaves tg {{key pass_n type nfet gate S width 0.36} {key pass_p type pfet gate S width 0.42}
        {key wide type nfet gate A width 0.7800000004}}
    le_share {a_n} {a_n wide}
} -cleanup {
    set ::le_share_leaves $leaves
} -result 1.0

test le-share-unknown-key {a stage that maps its input to a key the leaf lacks fails} -body {
    le_share {a_n} {a_n nokey a_p pass_p}
} -returnCodes error -result {leaf tg has no device or size key "nokey"}

test le-share-next {each stage gets the share of the stage after it, and the last stage 1} -body {
    set topology [zedet::cells::load_topology [file join $le_root cells topology dff_ms.tcl]]
    set paths [zedet::le::check_paths $topology]
    set leaves [lindex [zedet::le::read_leaves $topology] 0]
    set shares [zedet::le::next_shares [dict get $paths clk_to_q stages] $topology $leaves]
    set pass_n [zedet::le::leaf_width $leaves zedet_sc_hd__tgmux2i_1 pass_n]
    set pin [zedet::le::leaf_pin_width $leaves zedet_sc_hd__tgmux2i_1 S]
    list [lindex $shares 0] [format %.6f [lindex $shares 1]] [lrange $shares 2 end] \
        [format %.6f [expr {$pass_n / $pin}]]
} -result [list 1.0 [format %.6f [expr {0.36 / 0.78}]] {1.0 1.0 1.0} [format %.6f [expr {0.36 / 0.78}]]]

test le-share-cout {CKP drives the slave gate's n share of its size besides its fixed loads} -body {
    set topology [zedet::cells::load_topology [file join $le_root cells topology dff_ms.tcl]]
    set sizes [zedet::cells::load_sizes [file join $le_root views sizes zedet_sc_hd__dff_ms_1.tcl]]
    set fits [zedet::le::read_fits [file join $le_root views fits tt_027C_1v80.tcl]]
    set leaves [lindex [zedet::le::read_leaves $topology] 0]
    set rows [dict get [zedet::le::stage_table $topology $sizes $fits $leaves] clk_to_q]
    set stage [lindex [dict get [zedet::le::check_paths $topology] clk_to_q stages] 1]
    set widths [zedet::le::drawn_widths $topology [dict get $sizes width]]
    set fixed [zedet::le::loads_fF [dict get $stage fixed] $topology $widths $fits $leaves]
    set share [expr {0.36 / 0.78}]
    set expected [expr {$fixed + $share * [dict get [lindex $rows 2] cin_fF]}]
    expr {abs([dict get [lindex $rows 1] cout_fF] - $expected) < 1e-9}
} -result 1

cleanupTests
