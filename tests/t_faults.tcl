# Faults made from each cell's own sources (scripts/faults/, mk/faults.mk):
# the generator's procs on synthetic inputs; for every cell of $(CELLS) the
# list (`make faults`), its determinism and its patch headers; then, a cell
# at a time, the gates on an unchanged tree copy and each fault on its own
# copy (tree_copy + apply_case), one line a (cell, fault):
#   fault <cell> <fault>: caught by <gate> (...) | missed (...) | passes <gate> (a twin)
# The LVS and LEF faults are judged against the main tree's built views (make
# gds extract lef); the Liberty faults against the outputs of the Liberty
# gate's run (make liberty: the fresh file and the separate bench's results,
# which tests/t_liberty.tcl's liberty/gate makes), so this file runs after
# t_liberty, in its lane. A fault is judged only when its gate passes the
# unchanged copy of its cell (faults/<cell>/clean, run first; with -only,
# select it too: -only 'faults/th12/*').
source [file join $::T(root) scripts faults faults.tcl]

namespace eval ::tf {}
set ::tf::cells [split [exec make -s -C $::T(root) --no-print-directory print-cells] " "]
set ::tf::dir [file join $::T(build) faults]
foreach l [split [exec make -s -C $::T(root) --no-print-directory faults-vars] \n] {
    set ::tf::[lindex $l 0] [lindex $l 1]
}
set ::tf::librel [string range [file normalize $::tf::lib] [string length $::T(root)]+1 end]

proc ::tf::gen {key dir} {
    sh make -C $::T(root) --no-print-directory faults CELL=$key FAULTS_DIR=$dir
    return [faults::read_list [file join $dir $key]]
}

# ---------------------------------------------------------------- procs
test faults/procs/rel-both-orders {
    # lo is the change over the larger value, hi over the smaller, in either order
    foreach {a b} {0.65 0.66 0.66 0.65} {
        lassign [faults::rel $a $b] lo hi
        expect_near $lo [expr {0.01/0.66}] 0 1e-12 "lo of $a $b"
        expect_near $hi [expr {0.01/0.65}] 0 1e-12 "hi of $a $b"
    }
}
test faults/procs/bump-bounds {
    set tol [dict get [lvs::kit_tolerance [faults::slurp $::tf::setup] sky130_fd_pr__nfet_01v8] w]
    expect_true {$tol > 0 && $tol < 0.1} "kit W tolerance $tol"
    foreach v0 {0.42 0.54 0.6 0.65 0.79 1 0.15 0.5} {
        foreach dir {1 -1} {
            lassign [faults::bump $v0 $tol past $dir] v lo hi
            expect_true {$lo > $tol && $hi <= 1.2*$tol && ($v - $v0)*$dir > 0} "$v0 past $dir: $v ($lo..$hi)"
            lassign [faults::bump $v0 $tol inside $dir] v lo hi
            expect_true {$hi < $tol && $lo >= 0.8*$tol && ($v - $v0)*$dir > 0} "$v0 inside $dir: $v ($lo..$hi)"
        }
    }
    # a value the 0.0001 um grid cannot place just inside is refused, not bent
    if {![catch {faults::bump 0.001 $tol inside 1} r]} { error "0.001 um inside gave $r" }
}
test faults/procs/first-single {
    # X1 has a twin (X2, drain and source written the other way round); X3
    # has the same terminals but another gate; X3 is the first single device
    set t "* c\n.subckt c A B Z VGND VNB\nX1 Z A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX2 n1 A Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX3 Z B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX4 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
    expect_eq [dict get [faults::first_single $t] name] X3 "first single device"
    # another model is no twin
    set t2 [string map {"X2 n1 A Z VNB sky130_fd_pr__nfet_01v8" "X2 n1 A Z VNB sky130_fd_pr__nfet_01v8_lvt"} $t]
    expect_eq [dict get [faults::first_single $t2] name] X1 "X1 with a twin of another model"
    # every device with a twin: refused
    set t3 "X1 Z A n1 VNB m w=1 l=0.15\nX2 Z A n1 VNB m w=1 l=0.15\n"
    if {![catch {faults::first_single $t3}]} { error "a schematic without a single device gave one" }
    # a device on a + line is refused
    if {![catch {faults::devices "X1 Z A n1 VNB m\n+ w=1 l=0.15\n"}]} { error "a continued device line was read" }
}
test faults/procs/move-off {
    set box {0 0 5 5}
    set r {1.0 1.0 1.2 1.5}
    # nothing around: right by width 0.2 + step
    lassign [faults::move_off $r [list $r] {} $box] nr how free
    expect_eq $nr [list [format %.3f [expr {1.2+$faults::lef_step}]] 1.000 [format %.3f [expr {1.4+$faults::lef_step}]] 1.500] "moved right"
    expect_eq $free 1 "free"
    # paint on the right: left
    lassign [faults::move_off $r [list $r] [list {1.3 0 2 5}] $box] nr how free
    expect_true {[string match "left *" $how]} "moved left: $how"
    # the right side out of the box: left
    lassign [faults::move_off $r [list $r] {} {0 0 1.5 5}] nr how
    expect_true {[string match "left *" $how]} "out of the box on the right: $how"
    # paint everywhere: the first move off the pin's own shapes, marked not free
    lassign [faults::move_off $r [list $r {1.0 0.5 1.2 1.0}] [list {0 0 5 5}] $box] nr how free
    expect_eq $free 0 "not free"
    expect_true {[string match "right *" $how]} "first move off its own shapes: $how"
    # own shapes on every side within the box: refused
    if {![catch {faults::move_off $r [list {0 0 5 5}] [list {0 0 5 5}] $box}]} { error "a move onto its own shapes was made" }
    expect_eq [faults::overlap {0 0 1 1} {1 0 2 1}] 0 "touching edges do not overlap"
    expect_eq [faults::overlap {0 0 1 1} {0.5 0.5 2 2}] 1 "overlap"
}
test faults/procs/symmetric {
    set th23 {(A&B)|(A&C)|(B&C)|(Z&(A|B|C))}
    expect_eq [faults::symmetric $th23 {A B C Z} A B] 1 "TH23 in A, B"
    expect_eq [faults::symmetric {A|B} {A B Z} A B] 1 "TH12"
    expect_eq [faults::symmetric {(A&B)|(A&C)|(A&D)|(B&C&D)|(Z&(A|B|C|D))} {A B C D Z} A B] 0 "TH34w2 in A, B"
    expect_eq [faults::symmetric {A&!B} {A B Z} A B] 0 "A and not B"
    if {![catch {faults::symmetric {A&X} {A B Z} A B}]} { error "a name not a pin was read" }
}
test faults/procs/liberty-first-arc {
    set L {}
    foreach l {
        "    cell (\"c0\") \{" "    \}"
        "    cell (\"c1\") \{" "        pin (\"Z\") \{" "            timing () \{"
        "                related_pin : \"B\";" "                timing_sense : \"positive_unate\";"
        "                cell_rise (\"d\") \{" "                    values(\"1, 2\", \\" "                        \"3, 4\");" "                \}"
        "                cell_fall (\"d\") \{" "                    values(\"5, 6\", \\" "                        \"7, 8\");" "                \}"
        "            \}" "            timing () \{" "                related_pin : \"A\";" "            \}"
        "        \}" "    \}"
    } { lappend L $l }
    set t [join $L \n]
    set a [faults::lib_first_arc [split $t \n] c1]
    expect_eq [dict get $a related] B "related pin of the first arc (file order)"
    expect_eq [dict get $a sense] positive_unate sense
    expect_eq [dict get $a tables cell_rise] {8 9} "cell_rise rows"
    expect_eq [dict get $a tables cell_fall] {12 13} "cell_fall rows"
    if {![catch {faults::lib_first_arc [split $t \n] c0}]} { error "a cell without timing gave an arc" }
    if {![catch {faults::lib_first_arc [split $t \n] c9}]} { error "a missing cell gave an arc" }
}
test faults/procs/mag-labels {
    set m "<< labels >>\nflabel locali 1 2 3 4 0 FreeSans 160 0 0 0 A\nport 1 nsew signal input\nflabel metal1 5 6 7 8 0 FreeSans 160 0 0 0 B\nport 2 nsew signal input\nflabel metal1 5 6 7 8 0 FreeSans 160 0 0 0 note\n<< end >>\n"
    set ls [faults::mag_labels $m]
    expect_eq [llength $ls] 3 labels
    expect_eq [dict get [faults::mag_label $ls B] rect] {5 6 7 8} "B's rectangle"
    expect_eq [dict get [faults::mag_label $ls A] port] 1 "A's port"
    if {![catch {faults::mag_label $ls note}]} { error "a label without a port was taken for a pin" }
    if {![catch {faults::mag_label $ls C}]} { error "a missing label was found" }
}

# What the first lines of a fault's patch fail to say: that it is a
# deliberate test bug, which cell (NAME, cells/KEY) it damages, every word of
# WHAT it changes, and both sides of each word its one-line change changes.
proc ::tf::header_problems {text what name key} {
    set p {}
    if {[catch {faults::header $text} h]} { return [list $h] }
    set first [lindex [split $h \n] 0]
    if {![string match "This is a deliberate test bug*" $first]} { lappend p "first line '$first'" }
    if {[string first $name $h] < 0 || [string first "cells/$key" $h] < 0} { lappend p "the header does not name $name (cells/$key)" }
    foreach w [regexp -all -inline {\S+} $what] {
        set w [string trim $w "{},:;"]
        if {$w in {-> <-> ""}} continue
        if {[string first $w $h] < 0} { lappend p "the header lacks '$w' of '$what'" }
    }
    set minus [lsearch -all -inline -regexp [split $text \n] {^-[^-]}]
    set plus  [lsearch -all -inline -regexp [split $text \n] {^\+[^+]}]
    if {[llength $minus] == 1 && [llength $plus] == 1} {
        set a [regexp -all -inline {[^\s,"();]+} [string range [lindex $minus 0] 1 end]]
        set b [regexp -all -inline {[^\s,"();]+} [string range [lindex $plus 0] 1 end]]
        foreach x $a y $b {
            if {$x eq $y} continue
            # name=value: the value is what the header gives
            regsub {^\w+=} $x "" x; regsub {^\w+=} $y "" y
            if {[string first $x $h] < 0 || [string first $y $h] < 0} { lappend p "the change '$x' -> '$y' is not in the header" }
        }
    }
    return $p
}
test faults/procs/header-says-what-it-does {
    set ok "This is a deliberate test bug (x). Cell: brthold__c_1 (cells/c).\nX7 W 0.5 -> 0.51 um.\n--- a/f\n+++ b/f\n@@ -1,1 +1,1 @@\n-X7 a b c d m w=0.5 l=0.15\n+X7 a b c d m w=0.51 l=0.15\n"
    expect_eq [::tf::header_problems $ok "X7 W 0.5 -> 0.51" brthold__c_1 c] {} "a header that says it"
    foreach {what bad} [list \
        "not a test bug"   [string map {"This is a deliberate test bug" "A fix"} $ok] \
        "another cell"     [string map {"brthold__c_1 (cells/c)" "brthold__d_1 (cells/d)"} $ok] \
        "another device"   [string map {"X7 W" "X8 W"} $ok] \
        "another value"    [string map {"-> 0.51 um" "-> 0.52 um"} $ok] \
        "no header"        [string range $ok [string first "---" $ok] end]] {
        if {![llength [::tf::header_problems $bad "X7 W 0.5 -> 0.51" brthold__c_1 c]]} { error "$what: passed" }
    }
}

test faults/procs/judge {
    set f [dict create name w-up-past gate lvs expect fail term {^FAIL (merged|strict): no property errors} what "X1 W 1 -> 1.011"]
    set caught "PASS port order (schematic)             {A B}\nFAIL merged: no property errors          Property errors were found.\nLVS verdict: FAIL (1 of 14 terms failed)\n"
    lassign [faults::judge c $f 1 $caught] ok line
    expect_eq $ok 1 "caught"
    expect_eq $line "fault c w-up-past: caught by lvs (merged: no property errors)" line
    lassign [faults::judge c $f 0 "LVS verdict: PASS\n"] ok line
    expect_true {!$ok && [string match "fault c w-up-past: missed*" $line]} "missed: $line"
    # failing on another term than the one it aims at is not counted as caught
    set other "FAIL port order (schematic)             position 1\nLVS verdict: FAIL\n"
    lassign [faults::judge c $f 1 $other] ok line
    expect_true {!$ok && [string match "*missed by the term it is aimed at*port order (schematic)*" $line]} "other term: $line"
    # a twin must pass
    dict set f expect pass
    lassign [faults::judge c $f 0 "LVS verdict: PASS\n"] ok line
    expect_true {$ok && [string match "fault c w-up-past: passes lvs*" $line]} "twin passes: $line"
    lassign [faults::judge c $f 1 $caught] ok line
    expect_true {!$ok && [string match "*fails lvs, but must pass*" $line]} "twin fails: $line"
    # the Liberty gate's lines and netgen's words on a final result
    expect_eq [faults::terms "FAIL (regen) brthold__c_1: x\nPASS (sta) brthold__c_1: y\nFAIL (indep) brthold__c_1: z\n"] "indep; regen" "Liberty checks"
    expect_eq [faults::terms "FAIL strict: final result               \"Netlists do not match.\"\n"] {strict: final result "Netlists do not match."} "final result with netgen's words"
}

# ---------------------------------------------------------------- the lists
foreach key $::tf::cells {
    test faults/$key/list [list apply {{key} {
        set fl [::tf::gen $key $::tf::dir]
        expect_eq [lmap f $fl {dict get $f name}] [lrange $faults::kinds 0 end] "faults of $key"
        set name [dict get [faults::celldef $::T(root) $key] name]
        foreach f $fl {
            set p [::tf::header_problems [faults::slurp [dict get $f patch]] [dict get $f what] $name $key]
            if {[llength $p]} { error "[dict get $f name]: [join $p {; }]" }
            if {[dict get $f expect] ni {pass fail}} { error "[dict get $f name]: expect [dict get $f expect]" }
        }
    }} $key]
}
test faults/deterministic {
    set d1 [file join $::T(scratch) faults-det 1]; set d2 [file join $::T(scratch) faults-det 2]
    file delete -force $d1 $d2
    foreach key $::tf::cells { ::tf::gen $key $d1; ::tf::gen $key $d2 }
    set n 0
    foreach key $::tf::cells {
        set f1 [lsort [glob -tails -directory [file join $d1 $key] *]]
        set f2 [lsort [glob -tails -directory [file join $d2 $key] *]]
        expect_eq $f1 $f2 "files of $key"
        foreach f $f1 {
            incr n
            if {[faults::slurp [file join $d1 $key $f]] ne [faults::slurp [file join $d2 $key $f]]} { error "$key/$f differs between two runs" }
        }
    }
    expect_true {$n == [llength $::tf::cells]*([llength $faults::kinds]+1)} "$n files compared"
}
# the hand-written cases of the three gates still apply to the tree (they
# stay as extra cases, run by tests/t_lvs.tcl, t_lef.tcl, t_liberty.tcl)
test faults/hand-cases-apply {
    set bad {}
    foreach area {lvs lef liberty} {
        foreach p [lsort [glob -directory [file join $::T(root) tests cases $area] *.patch]] {
            if {[catch {exec patch -d $::T(root) -p1 --dry-run --no-backup-if-mismatch -i $p 2>@1} out]} {
                lappend bad "$area/[file tail $p]: [lindex [split $out \n] end]"
            }
        }
    }
    if {[llength $bad]} { error "hand cases that no longer apply: [join $bad {; }]" }
}

# the python with the klayout module reaches the gates as mk/liberty.mk and
# mk/signoff.mk give it: the Makefile's PYTHON_EXE (python3 when the
# environment sets none), on each LEF and Liberty command; an empty one, or
# no kit Liberty file for the Liberty gate, is refused with a message
test faults/python-and-kitlib-reach-the-gates {
    set out [exec env -u PYTHON_EXE make -s -C $::T(root) --no-print-directory faults-vars]
    expect_true {[regexp -line {^python python3$} $out]} "faults-vars without PYTHON_EXE in the environment: $out"
    set out [exec env PYTHON_EXE=/x/py make -s -C $::T(root) --no-print-directory faults-vars]
    expect_true {[regexp -line {^python /x/py$} $out]} "faults-vars with PYTHON_EXE=/x/py: $out"
    set key [lindex $::tf::cells 0]
    # a build folder of the test's own, with the two files the Liberty
    # command needs there (empty: no gate runs here)
    set b [file join $::T(scratch) faults-python-build]
    foreach f [list [file join $b liberty [file tail $::tf::librel]] [file join $b liberty $key indep indep.tcl]] {
        file mkdir [file dirname $f]; close [open $f w]
    }
    set c [faults::command liberty-gate /copy $::T(root) $b $key $::tf::librel /kit.lib /x/py]
    expect_eq [lrange $c 0 2] {env PYTHON_EXE=/x/py tclsh} "the Liberty gate's command"
    expect_true {[lsearch -exact $c -kitlib] >= 0 && [lindex $c [lsearch -exact $c -kitlib]+1] eq "/kit.lib"} "-kitlib given: $c"
    set c [faults::command lef-compare /copy $::T(root) $b $key $::tf::librel /kit.lib /x/py]
    expect_true {"PYTHON_EXE=/x/py" in $c} "the LEF gate's command: $c"
    foreach {what args pat} {
        "no python"      {liberty-gate /kit.lib ""} {no python}
        "no python, LEF" {lef-compare /kit.lib ""}  {no python}
        "no kit file"    {liberty-gate "" /x/py}    {no kit Liberty}
    } {
        lassign $args how kl py
        if {![catch {faults::command $how /copy $::T(root) $b $key $::tf::librel $kl $py} r]} { error "$what: a command was made: $r" }
        expect_true {[regexp $pat $r]} "$what: '$r'"
    }
    # run.tcl without -python: refused before any gate runs
    set code [catch {exec tclsh [file join $::T(root) scripts faults run.tcl] -root $::T(root) -build $::T(build) -cells $key \
        -faults [file join $::T(scratch) nosuch] -lib $::tf::lib -kitlib $::tf::kitlib 2>@1} out]
    expect_true {$code && [string match "*-python is required*" $out]} "run.tcl without -python: $out"
}

# ---------------------------------------------------------------- the runs
proc ::tf::run {how dir key} {
    set cmd [faults::command $how $dir $::T(root) $::T(build) $key $::tf::librel $::tf::kitlib $::tf::python]
    set log [::T::logfile $::T(current)]
    set fh [open $log a]; puts $fh "\$ $cmd"; close $fh
    set code [catch {exec -ignorestderr {*}$cmd 2>@1} out]
    set fh [open $log a]; puts $fh $out; close $fh
    return [list $code $out]
}
foreach key $::tf::cells {
    # the gates on an unchanged copy: each must pass, or no fault of the
    # cell can be counted as caught
    test faults/$key/clean [list apply {{key} {
        sh make -C $::T(root) --no-print-directory gds extract lef CELL=$key
        set dir [tree_copy faults-$key-clean]
        set bad {}
        foreach how {lvs lvs-compare lef-compare liberty-gate} {
            if {[catch {::tf::run $how $dir $key} r]} { set r [list 1 $r] }
            lassign $r code out
            set ::tf::clean($key,$how) [expr {!$code}]
            if {$code} { lappend bad "$how fails on the unchanged copy: [faults::terms $out][expr {[faults::terms $out] eq "" ? [string range $out 0 300] : ""}]" }
        }
        if {[llength $bad]} { error [join $bad "\n"] }
        puts "     fault $key clean: lvs, lef and liberty pass on the unchanged copy"
        file delete -force $dir
    }} $key]
    set fl {}
    catch { set fl [faults::read_list [file join $::tf::dir $key]] }
    if {![llength $fl]} { test faults/$key/run [list error "no fault list of $key (faults/$key/list failed)"]; continue }
    foreach f $fl {
        test faults/$key/[dict get $f name] [list apply {{key f} {
            # a fault counts only against a gate that passes the unchanged copy
            set how [dict get $f how]
            if {![info exists ::tf::clean($key,$how)] || !$::tf::clean($key,$how)} {
                error "fault $key [dict get $f name]: not judged: $how did not pass on the unchanged copy (faults/$key/clean)"
            }
            set dir [tree_copy faults-$key-[dict get $f name]]
            apply_case $dir [dict get $f patch]
            lassign [::tf::run [dict get $f how] $dir $key] code out
            lassign [faults::judge $key $f $code $out] ok line
            puts "     $line"
            if {!$ok} { error "$line\n[join [lrange [split $out \n] end-12 end] \n]" }
            file delete -force $dir
        }} $key $f]
    }
}
