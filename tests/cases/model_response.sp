* zarvel model on ideal sources, at code 16 and code 31, and a second one with a ceiling on its own supply
.param vdd=3.3 trim_code=16

vavdd avdd 0 {vdd} ac 0
vref vref 0 1.6
iibias avdd ibias 10u
vt0 trim0 0 {vdd*(floor(trim_code/1)%2)}
vt1 trim1 0 {vdd*(floor(trim_code/2)%2)}
vt2 trim2 0 {vdd*(floor(trim_code/4)%2)}
vt3 trim3 0 {vdd*(floor(trim_code/8)%2)}
vt4 trim4 0 {vdd*(floor(trim_code/16)%2)}
vinp inp 0 dc 1.6 ac 0.5
vinn inn 0 dc 1.6 ac -0.5
nfilter inp inn outp outn vref ibias trim0 trim1 trim2 trim3 trim4 avdd 0 known
.model known zarvel fc_mid=5e6 step0=0.017 step1=0.034 step2=0.068 step3=0.136 step4=0.272
+ gain=0.9 c3=-0.1 supply_gain=1e-3 noise_density=50n noise_flicker=0 noise_biquad2=0 supply_current=1.8m

vavdd2 avdd2 0 {vdd}
iibias2 avdd2 ibias2 10u
ncapped inp inn outp2 outn2 vref ibias2 trim0 trim1 trim2 trim3 trim4 avdd2 0 capped
.model capped zarvel fc_mid=5e6 step0=0.017 step1=0.034 step2=0.068 step3=0.136 step4=0.272
+ gain=0.9 c3=-0.1 supply_gain=1e-3 noise_density=50n noise_flicker=0 noise_biquad2=0 supply_current=1.8m
+ fc_max=6.2e6

.control
pre_osdi zarvel.osdi
op
print v(outp) v(outn) i(vavdd)
ac dec 100 100k 100meg
let gain = mag(v(outp) - v(outn))
meas ac passband find gain at=100k
let half = passband / sqrt(2)
meas ac fc16 when gain=half
noise v(outp,outn) vinp dec 20 10k 1meg
setplot previous
* 10 kHz to 1 MHz at 20 a decade puts 100 kHz at index 20
let density = onoise_spectrum[20]
print density
alterparam trim_code=31
reset
ac dec 100 100k 100meg
let gain = mag(v(outp) - v(outn))
meas ac passband31 find gain at=100k
let half31 = passband31 / sqrt(2)
meas ac fc31 when gain=half31
let gain_capped = mag(v(outp2) - v(outn2))
meas ac passband31c find gain_capped at=100k
let half31c = passband31c / sqrt(2)
meas ac fc31c when gain_capped=half31c
alter vinp acmag=0
alter vinn acmag=0
alter vavdd acmag=1
ac lin 1 1meg 1meg
let ripple = mag(v(outp) - v(outn))
print ripple
.endc
.end
