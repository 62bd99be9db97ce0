* zarvel operating point from power-up

.include ../netlist/zarvel.sp
.include source.inc

.param supply_start=0

vinp sp 0 {vref_volts}
vinn sn 0 {vref_volts}

.tran 100n 40u
.meas tran outp_avg avg v(outp) from=30u to=40u
.meas tran outn_avg avg v(outn) from=30u to=40u
.meas tran iavdd avg i(vavdd) from=30u to=40u
.meas tran vp_v avg v(xdut.vp) from=30u to=40u
.meas tran vtune_v avg v(xdut.vtune) from=30u to=40u
.meas tran shift_a1_v avg par('v(xdut.xq1.vca) - v(xdut.xq1.xq)') from=30u to=40u
.meas tran cm_error_mv param='abs((outp_avg + outn_avg)/2 - vref_volts)*1000'
.meas tran iavdd_ma param='-iavdd*1000'
.meas tran code param='trim_code'
.end
