set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/decode

# band lines fan out to the largest switches
set band_driver sg13g2_buf_16
set fine_driver sg13g2_buf_8

set buses {band 1 0 fine_code 2 0 band_line 3 1 fine_base 7 1 fine_band1 7 1 fine_band2 7 1 fine_band3 7 1}

proc bit_name {bus index} {
    if {[string is digit [string index $bus end]]} {
        return ${bus}_$index
    }
    return $bus$index
}

file mkdir $out

# generic logic
yosys read_slang rtl/bank_decode.sv
yosys hierarchy -check -top bank_decode
yosys synth -flatten -top bank_decode

# kit cells
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys splitnets -ports -format _
yosys opt_clean -purge

yosys cd bank_decode
foreach {bus msb lsb} $buses {
    for {set i $lsb} {$i <= $msb} {incr i} {
        if {"${bus}_$i" ne [bit_name $bus $i]} {
            yosys rename ${bus}_$i [bit_name $bus $i]
        }
    }
}

# one output buffer per line
foreach {bus msb lsb} [lrange $buses 6 end] {
    set driver [expr {$bus eq "band_line" ? $band_driver : $fine_driver}]
    for {set i $lsb} {$i <= $msb} {incr i} {
        set line [bit_name $bus $i]
        yosys rename $line ${line}_logic
        yosys delete -port w:${line}_logic
        yosys add -output $line 1
        yosys connect -set $line ${line}_logic
        yosys insbuf -buf $driver A X w:$line
    }
}
yosys opt_clean -purge
yosys cd ..
yosys write_verilog -noattr $out/bank_decode.v

# supplies, ports in the order of the kit netlist
yosys cd bank_decode
yosys add -input vdd 1
yosys add -input vss 1
yosys opt_clean -purge
set cells [yosys tee -q -s result.string select -list t:sg13g2_*]
foreach cell $cells {
    set cell [lindex [split $cell /] end]
    yosys connect -port $cell VDD vdd
    yosys connect -port $cell VSS vss
}
yosys cd ..

# port order of the kit cells, from the kit's own netlist
set stubs {}
set netlist [open $kit/spice/sg13g2_stdcell.spice]
while {[gets $netlist line] >= 0} {
    if {![regexp -nocase {^\.subckt\s+(sg13g2_\w+)\s+(.*)$} $line -> type pins]} {
        continue
    }
    set declarations {}
    foreach pin $pins {
        if {$pin in {VDD VSS}} {
            lappend declarations "inout $pin;"
        } elseif {$pin in {X Y Z Q Q_N GCLK L_HI L_LO}} {
            lappend declarations "output $pin;"
        } else {
            lappend declarations "input $pin;"
        }
    }
    append stubs "(* blackbox *) module $type ([join $pins {, }]); [join $declarations { }] endmodule\n"
}
close $netlist
set stub_file [open $out/kit_cells.v w]
puts -nonewline $stub_file $stubs
close $stub_file
yosys read_verilog -lib $out/kit_cells.v
yosys hierarchy -check -top bank_decode

# checks
yosys check -assert
yosys select -assert-none t:\$*
yosys select -assert-count 3 t:$band_driver
yosys select -assert-count 28 t:$fine_driver
yosys stat -liberty $liberty

# a module marked top would be written without its .subckt line
yosys setattr -mod -unset top bank_decode
yosys write_spice -neg vss -pos vdd $out/bank_decode.spice

# lower-case cards, as in the other netlists of the project
set spice [open $out/bank_decode.spice]
set text [read $spice]
close $spice
set spice [open $out/bank_decode.spice w]
puts -nonewline $spice [string map {.SUBCKT .subckt .ENDS .ends} $text]
close $spice

