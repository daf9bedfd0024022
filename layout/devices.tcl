package require json

proc fail {msg} {
    puts stderr "devices.tcl: $msg"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Value at a key path of a dict, or a failure that names the path.
proc need {dict args} {
    if {![dict exists $dict {*}$args]} {
        fail "sizes file has no [join $args .]"
    }
    set value [dict get $dict {*}$args]
    if {$value eq "" || $value eq "null"} {
        fail "sizes file has an empty [join $args .]"
    }
    return $value
}

proc need_positive {dict args} {
    set value [need $dict {*}$args]
    if {![string is double -strict $value] || $value <= 0} {
        fail "sizes file: [join $args .] = '$value' is not a positive number"
    }
    return $value
}

# Draws one generator's device into a new cell and writes it as GDS.  The
# generator's defaults are merged first, as magic::gencell does.
proc draw_cell {cellname device params outdir} {
    set gen sky130::${device}
    if {[info commands ${gen}_draw] eq ""} {
        fail "the kit has no generator ${gen}_draw"
    }
    set full [dict merge [${gen}_defaults] $params]
    load $cellname -silent
    box values 0 0 0 0
    ${gen}_draw $full
    select top cell
    set outfile [file join $outdir ${cellname}.gds]
    gds write $outfile
    if {![file exists $outfile]} {
        fail "Magic wrote no $outfile"
    }
    puts "devices.tcl: $cellname ($device $params) -> $outfile"
}

# Magic exits 0 on an uncaught Tcl error, so every fault ends in exit 1.
if {[catch {
    set sizes_path [env_or RNET_SIZES design/scamp_rnet.sizes.json]
    set outdir [env_or DEVICES_DIR build/gds/devices]
    if {![file readable $sizes_path]} {
        fail "cannot read the sizes file $sizes_path"
    }
    set fh [open $sizes_path r]
    set text [read $fh]
    close $fh
    # json2dict alone skips characters that make no token ("l_um": 3x reads
    # as 3) and text after the first value; validate checks every token, and
    # many-json2dict that the tokens make one value.
    if {![json::validate $text]} {
        fail "$sizes_path is not JSON: characters that make no JSON token"
    }
    if {[catch {set docs [json::many-json2dict $text]} err]} {
        fail "$sizes_path is not JSON: $err"
    }
    if {[llength $docs] != 1} {
        fail "$sizes_path is not JSON: [llength $docs] values, expected one object"
    }
    set sizes [lindex $docs 0]

    set res_device [need $sizes device]
    set unit_w [need_positive $sizes unit w_um]
    set unit_l [need_positive $sizes unit l_um]
    if {![regexp {^sky130_fd_pr__res_(.+)$} $res_device -> res_short]} {
        fail "device '$res_device' is not a sky130_fd_pr resistor"
    }

    file mkdir $outdir
    # Rows of the array are tapped by the assembly (layout/scamp_rnet.py), so
    # the unit has no guard ring of its own.  l is the model's l: the generator
    # draws l - 0.16 um of body and Magic extracts it back as l.
    draw_cell rnet_unit_${res_short} $res_device \
        [dict create w $unit_w l $unit_l nx 1 m 1 guard 0] $outdir

    # The FET and MIM cells are drafts of scamp_main's devices, drawn before any
    # block uses them to prove the flow and the thick-oxide marker.
    # Thick-oxide FETs: W is the total width over nf fingers (the generator's w
    # is one finger).  The generator's guard ring taps the body; the fingers'
    # gates, sources and drains come unstrapped, for the assembly to join.
    foreach {kind w_total l nf} {nfet_g5v0d10v5 10 2 4 pfet_g5v0d10v5 10 2 4} {
        set w_finger [expr {double($w_total) / $nf}]
        draw_cell dev_${kind}_w${w_total}_l${l}_nf${nf} sky130_fd_pr__${kind} \
            [dict create w $w_finger l $l nf $nf m 1 guard 1] $outdir
    }

    draw_cell dev_cap_mim_m3_1_w10_l10 sky130_fd_pr__cap_mim_m3_1 \
        [dict create w 10 l 10 nx 1 ny 1] $outdir
} err]} {
    puts stderr "devices.tcl: $err"
    exit 1
}
exit 0
