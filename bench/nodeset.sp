* zarvel operating point from a power-up, for bench/nodeset.inc

.include ../netlist/zarvel.sp
.include source.inc

* power-up length and step
* Newton only has to converge from its end, but the closer the better: FSEL = 0 leaves VTUNE 0.44 mV
* from its operating point after 40 us at tt (6.8 mV after 30 us), and FSEL = 1 settles within 20 us.
.param power_up={fsel ? 20u : 40u} power_step=20n
.csparam power_up={power_up}
.csparam power_step={power_step}

.csparam fsel_value={fsel}
.csparam corner_value={nodeset_corner}

vinp sp 0 {vref_volts}
vinn sn 0 {vref_volts}

.control
set num_threads=1
* a power-up from zero alone, so that the point never leans on an older nodeset
optran 0 0 0 $&power_step $&power_up 0
op
echo "nodeset_fsel = $&fsel_value"
echo "nodeset_corner = $&corner_value"
echo op_begin
print all
echo op_end
.endc
.end
