package require tcltest 2.5
namespace import tcltest::*

namespace eval block_tb_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable generator [file join $root block tb expected.tcl]
    variable cases [file join $root tests cases block_tb]
    variable scratch [file join [temporaryDirectory] block_tb]

    # Runs a command and returns its exit code and output, stderr included
    proc run {args} {
        set code 0
        if {[catch {exec {*}$args 2>@1} output options]} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] eq "CHILDSTATUS"} {
                set code [lindex $status 2]
            } else {
                set code "exec failed: $output"
            }
        }
        list $code $output
    }

    proc generate {args} {
        variable generator
        run [info nameofexecutable] $generator {*}$args
    }

    # Data rows of a .mem file
    proc rows {path} {
        set rows {}
        foreach line [split [read [set in [open $path]]][close $in] \n] {
            if {$line eq "" || [string match //* $line]} continue
            lappend rows $line
        }
        return $rows
    }

    proc expected_of {stimulus} {
        variable scratch
        file mkdir $scratch
        set out [file join $scratch expected.mem]
        file delete $out
        lassign [generate expected $stimulus $out] code output
        if {$code != 0} { return [list $code $output] }
        rows $out
    }

    proc stimulus_of {seed edges} {
        variable scratch
        file mkdir $scratch
        set out [file join $scratch stimulus.mem]
        file delete $out
        lassign [generate stimulus $seed $edges $out] code output
        if {$code != 0} { return [list $code $output] }
        rows $out
    }

    # Copies the bench and both .mem files into a fresh folder and runs make TARGET on them;
    # returns the exit code and the MISMATCH, BAD INPUT and PASS lines. Options: -patch applies
    # a fault and regenerates expected.mem, -without leaves a file out, -keep N keeps only the first
    # N data rows of expected.mem, -replace {FILE ROW TEXT} puts TEXT in place of data row ROW
    # (from 0) of FILE, -rows N writes N copies of one valid row as expected.mem, and -make adds
    # make arguments.
    proc bench {name target args} {
        variable root
        variable scratch
        set options [dict merge {-patch {} -without {} -keep {} -replace {} -make {} -rows {}} $args]
        set copy [file join $scratch $name]
        file delete -force $copy
        file mkdir [file join $copy block tb]
        foreach file {expected.tcl zedet_block_tb.v stimulus.mem expected.mem} {
            if {$file eq [dict get $options -without]} continue
            file copy [file join $root block tb $file] [file join $copy block tb $file]
        }
        set expected [file join $copy block tb expected.mem]
        if {[dict get $options -patch] ne ""} {
            lassign [run patch -p1 -d $copy -i [file join $root tests faults [dict get $options -patch]]] code output
            if {$code != 0} { return [list patch $code $output] }
            lassign [run [info nameofexecutable] [file join $copy block tb expected.tcl] expected \
                [file join $copy block tb stimulus.mem] $expected] code output
            if {$code != 0} { return [list generate $code $output] }
        }
        if {[dict get $options -keep] ne ""} {
            set lines [split [read [set in [open $expected]]][close $in] \n]
            set data [lsearch -all -not -regexp $lines {^(//.*)?$}]
            set out [open $expected w]
            puts $out [join [lrange $lines 0 [lindex $data [dict get $options -keep]-1]] \n]
            close $out
        }
        if {[dict get $options -rows] ne ""} {
            set out [open $expected w]
            puts $out [join [lrepeat [dict get $options -rows] 00000000_0000_0_0] \n]
            close $out
        }
        if {[dict get $options -replace] ne ""} {
            lassign [dict get $options -replace] file number text
            set path [file join $copy block tb $file]
            set lines [split [read [set in [open $path]]][close $in] \n]
            set data [lsearch -all -not -regexp $lines {^(//.*)?$}]
            set number [lindex $data $number]
            set out [open $path w]
            puts -nonewline $out [join [lreplace $lines $number $number $text] \n]
            close $out
        }
        lassign [run make --no-print-directory -C $root $target \
            BLOCK_TB_WORK=[file join $copy work] \
            BLOCK_TB_BENCH=[file join $copy block tb zedet_block_tb.v] \
            BLOCK_TB_STIMULUS=[file join $copy block tb stimulus.mem] \
            BLOCK_TB_EXPECTED=$expected {*}[dict get $options -make]] code output
        list [expr {$code != 0}] [lsearch -all -inline -regexp [split $output \n] {^(FATAL: .*(MISMATCH|BAD INPUT)|PASS |sdf\.tcl: )}]
    }

    # exit status and the reason of a BAD INPUT stop
    proc bad_input {result} {
        lassign $result failed lines
        regexp {BAD INPUT (.*)$} [lindex $lines 0] -> reason
        list $failed [expr {[info exists reason] ? $reason : "none"}]
    }

    proc mismatch {result} {
        lassign $result failed lines
        list $failed [regexp {MISMATCH edge [0-9]+ } [lindex $lines 0]]
    }
}

# Generator: stimulus

test block-tb-xorshift {seed 1 gives the first xorshift32 words 270369, 67634689, 2647435461} -body {
    block_tb_test::stimulus_of 1 2
} -result {1010 1010 1000}

test block-tb-seed-limits {seeds 1 and 4294967295 are taken} -body {
    list [llength [block_tb_test::stimulus_of 1 4]] [llength [block_tb_test::stimulus_of 4294967295 4]]
} -result {5 5}

test block-tb-seed-zero {seed 0 fails} -body {
    lindex [block_tb_test::stimulus_of 0 4] 0
} -result 1

test block-tb-seed-over {seed 4294967296 fails} -body {
    lindex [block_tb_test::stimulus_of 4294967296 4] 0
} -result 1

test block-tb-seed-garbled {a garbled seed fails} -body {
    list [lindex [block_tb_test::stimulus_of 12a 4] 0] [lindex [block_tb_test::stimulus_of -3 4] 0] \
        [lindex [block_tb_test::stimulus_of {} 4] 0]
} -result {1 1 1}

test block-tb-seed-missing {a missing seed fails} -body {
    lindex [block_tb_test::generate stimulus 4 [file join $block_tb_test::scratch none.mem]] 0
} -result 1

test block-tb-edge-limits {1 and 65536 edges are taken} -body {
    list [llength [block_tb_test::stimulus_of 7 1]] [llength [block_tb_test::stimulus_of 7 65536]]
} -result {2 65537}

test block-tb-edges-zero {0 edges fails} -body {
    lindex [block_tb_test::stimulus_of 7 0] 0
} -result 1

test block-tb-edges-over {65537 edges fails} -body {
    lindex [block_tb_test::stimulus_of 7 65537] 0
} -result 1

test block-tb-edges-garbled {a garbled edge count fails} -body {
    list [lindex [block_tb_test::stimulus_of 7 2.5] 0] [lindex [block_tb_test::stimulus_of 7 1e3] 0]
} -result {1 1}

test block-tb-committed {the committed stimulus and expected outputs are what the generator writes} -body {
    set stimulus [block_tb_test::stimulus_of 2026 256]
    set expected [block_tb_test::expected_of [file join $block_tb_test::root block tb stimulus.mem]]
    list [expr {$stimulus eq [block_tb_test::rows [file join $block_tb_test::root block tb stimulus.mem]]}] \
        [expr {$expected eq [block_tb_test::rows [file join $block_tb_test::root block tb expected.mem]]}]
} -result {1 1}

# Generator: expected outputs against sequences worked out apart from it

test block-tb-hand8 {8 edges of filling, loading and recirculating an unknown bit} -body {
    block_tb_test::expected_of [file join $block_tb_test::cases hand8.stimulus]
} -result {xxxxxxx0_0000_x_z xxxxxx01_0000_x_x xxxxx010_0001_x_x xxxx0100_0010_x_z xxx01001_0011_x_x xx01001x_0100_x_x x01001x0_0000_x_z 01001x01_0001_x_1}

test block-tb-hand10 {10 edges, recirculating known bits and sampling on the rising edge} -body {
    block_tb_test::expected_of [file join $block_tb_test::cases hand10.stimulus]
} -result {xxxxxxx0_0000_x_z xxxxxx01_0001_x_z xxxxx011_0010_x_z xxxx0110_0011_x_z xxx01100_0100_x_z xx011001_0101_x_z x0110010_0110_x_z 01100101_0111_x_1 11001011_1000_0_0 10010110_1001_0_z}

test block-tb-stimulus-garbled {a garbled stimulus row fails} -body {
    lindex [block_tb_test::expected_of [file join $block_tb_test::cases garbled.stimulus]] 0
} -result 1

test block-tb-stimulus-missing {a missing stimulus fails} -body {
    lindex [block_tb_test::expected_of [file join $block_tb_test::cases none.stimulus]] 0
} -result 1

# Testbench on the RTL

test block-tb-rtl-clean {the RTL passes every edge} -body {
    block_tb_test::bench rtl_clean block-tb-rtl
} -result {0 {{PASS 256 edges, 3543 bits checked}}}

test block-tb-rtl-stuck {the RTL fails against an expected count[2] stuck at 0} -body {
    block_tb_test::mismatch [block_tb_test::bench rtl_stuck block-tb-rtl -patch block_expected_stuck.patch]
} -result {1 1}

test block-tb-expected-missing {a missing expected file fails} -body {
    block_tb_test::bad_input [block_tb_test::bench rtl_missing block-tb-rtl -without expected.mem]
} -result {1 {cannot open the expected outputs}}

test block-tb-expected-short {an expected file one row short fails} -body {
    block_tb_test::bad_input [block_tb_test::bench rtl_short block-tb-rtl -keep 255]
} -result {1 {expected rows are not +edges=}}

test block-tb-stimulus-missing-bench {a missing stimulus file fails the bench} -body {
    block_tb_test::bad_input [block_tb_test::bench rtl_no_stimulus block-tb-rtl -without stimulus.mem]
} -result {1 {cannot open the stimulus}}

test block-tb-expected-long-row {an expected row with one digit too many fails} -body {
    block_tb_test::bad_input [block_tb_test::bench rtl_long_row block-tb-rtl \
        -replace {expected.mem 100 001001011_0001_0_z}]
} -result {1 {a row of the wrong length}}

test block-tb-expected-bad-digit {an expected row with a character other than 0, 1, x or z fails} -body {
    block_tb_test::bad_input [block_tb_test::bench rtl_bad_digit block-tb-rtl \
        -replace {expected.mem 100 0100q011_0001_0_z}]
} -result {1 {a row with a character other than 0, 1, x or z}}

test block-tb-expected-rows-limit {65536 expected rows are read and then found not to match +edges=} -body {
    block_tb_test::bad_input [block_tb_test::bench rtl_rows_limit block-tb-rtl -rows 65536]
} -result {1 {expected rows are not +edges=}}

test block-tb-expected-rows-over {65537 expected rows fail as too many} -body {
    block_tb_test::bad_input [block_tb_test::bench rtl_rows_over block-tb-rtl -rows 65537]
} -result {1 {too many rows}}

test block-tb-stimulus-unknown {a stimulus row holding x fails} -body {
    block_tb_test::bad_input [block_tb_test::bench rtl_stimulus_x block-tb-rtl -replace {stimulus.mem 100 10x0}]
} -result {1 {a row with a character other than 0, 1, x or z}}

test block-tb-rtl-sout-n-driven {the RTL fails where sout_n is expected driven while oe is low} -body {
    set row [lindex [block_tb_test::rows [file join $block_tb_test::root block tb expected.mem]] 39]
    list [string index $row end] {*}[block_tb_test::mismatch [block_tb_test::bench rtl_sout_n block-tb-rtl \
        -replace [list expected.mem 39 [string replace $row end end 1]]]]
} -result {z 1 1}

# Testbench on the routed netlist; a missing netlist fails both

test block-tb-routed-clean {the routed netlist passes every edge} -body {
    block_tb_test::bench routed_clean block-tb
} -result {0 {{PASS 256 edges, 3543 bits checked}}}

test block-tb-routed-stuck {the routed netlist fails against an expected count[2] stuck at 0} -body {
    block_tb_test::mismatch [block_tb_test::bench routed_stuck block-tb -patch block_expected_stuck.patch]
} -result {1 1}

# SDF run of the routed netlist

test block-tb-sdf-clean {the routed netlist with SDF delays passes every edge} -body {
    block_tb_test::bench sdf_clean block-tb-sdf
} -result {0 {{PASS 256 edges, 3543 bits checked}}}

test block-tb-sdf-stuck {the routed netlist with SDF delays fails against an expected count[2] stuck at 0} -body {
    block_tb_test::mismatch [block_tb_test::bench sdf_stuck block-tb-sdf -patch block_expected_stuck.patch]
} -result {1 1}

test block-tb-sdf-no-spef {the SDF run fails without the routed parasitics} -body {
    set results [file join $block_tb_test::scratch results_no_spef]
    file delete -force $results
    file mkdir $results
    set routed [file join $block_tb_test::root build block results sky130hd zedet_block base]
    foreach file {6_final.v 6_final.sdc} {
        if {[file exists [file join $routed $file]]} { file copy [file join $routed $file] $results }
    }
    lassign [block_tb_test::bench sdf_no_spef block-tb-sdf -make [list BLOCK_RESULTS=$results]] failed lines
    list $failed [string match {sdf.tcl: cannot read *6_final.spef} [lindex $lines 0]]
} -result {1 1}

test block-tb-sdf-nokit {the SDF run fails when the kit's Liberty is missing} -body {
    lassign [block_tb_test::bench sdf_nokit block-tb-sdf \
        -make [list BLOCK_TB_KIT_LIB=[file join $block_tb_test::scratch nokit sky130_fd_sc_hd__tt_025C_1v80.lib]]] failed lines
    list $failed [string match {sdf.tcl: cannot read *nokit*} [lindex $lines 0]]
} -result {1 1}

file delete -force $block_tb_test::scratch
cleanupTests
