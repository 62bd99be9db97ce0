* zarvel gain of a tone with the input common mode off VREF

.include ../netlist/zarvel.sp
.include source.inc
.include nodeset.inc
.include nodeset_biquad2.inc

.param input_cm_delta=0.05 input_cm_wide=0.1

* 1 MHz at FSEL = 0 and 250 kHz at FSEL = 1, five periods a record
.param tone={fsel ? 250k : 1meg}
.csparam tone_step={fsel ? 8n : 2n}
.csparam tone_record={fsel ? 20u : 5u}

* input common mode at VREF, input_cm_delta below and above it, then input_cm_wide below and above it
.csparam cm_mid={vref_volts}
.csparam cm_low={vref_volts - input_cm_delta}
.csparam cm_high={vref_volts + input_cm_delta}
.csparam cm_low_100={vref_volts - input_cm_wide}
.csparam cm_high_100={vref_volts + input_cm_wide}
vcm cm 0 dc {vref_volts}

* 0.1 V peak differential
vinp sp cm sin(0 0.05 {tone})
vinn sn cm sin(0 -0.05 {tone})

.control
set num_threads=1
* Each common mode gets its own operating point, because gm1's gate shift is a slow DC
* correction that a step within one transient would leave unsettled. Newton alone, from
* the corner's point in nodeset.inc. A failure here means that the file is older than the
* circuit, and make nodeset writes it again.
optran 1 0 0 0 0 0
save sp sn outp outn

foreach side mid low high low_100 high_100
  let level = cm_{$side}
  alter vcm dc = $&level
  tran $&tone_step $&tone_record 0 $&tone_step
  let vin = v(sp) - v(sn)
  let vout = v(outp) - v(outn)
  linearize vin vout
  wrdata input_cm_{$side}.txt vin vout
end
.endc
.end
