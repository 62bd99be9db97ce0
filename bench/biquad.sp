* zarvel biquad 2, its Q from its own output over its input

.include ../netlist/zarvel.sp
.include source.inc
.include nodeset.inc
.include nodeset_biquad2.inc

* Only biquad 2 is drawn, and signoff puts in its extracted netlist. The leaves of the
* rest of the filter come from their schematics, as in the filter's own benches.
.include ../build/netlist/gm.spice
.include ../build/netlist/gm_master.spice
.include ../build/netlist/level_shifter.spice
.include ../build/netlist/error_amp.spice
.include ../build/netlist/tuning_amp.spice
.include ../build/netlist/tune_shift.spice
.include ../build/netlist/trim_string.spice
.include ../build/netlist/string_select.spice
.include ../build/netlist/mode_switch.spice
.include ../build/netlist/tune_ref.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/caps_biquad1.spice
.include ../build/netlist/caps_loop.spice

* differential AC drive through the 1 kohm source
vinp sp 0 dc {vref_volts} ac 0.5
vinn sn 0 dc {vref_volts} ac -0.5

.control
set num_threads=1
* Newton alone, from the corner's point in nodeset.inc. A failure here means that
* the file is older than the circuit, and make nodeset writes it again.
optran 1 0 0 0 0 0
save inp inn xdut.b1p xdut.b1n outp outn

* Q of biquad 2 from its own output over its input
ac dec 100 10k 100meg
let h_biquad1 = v(xdut.b1p, xdut.b1n)/v(inp, inn)
let h_biquad2 = v(outp, outn)/v(xdut.b1p, xdut.b1n)
.include biquad_q.inc
let q = q_biquad2
echo "q = $&q"
.endc
.end
