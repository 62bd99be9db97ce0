* zarvel bench surroundings
.param vref_volts=1.6 ac_supply=0 ramp=1u supply_start=1
.param fsel=0 fsel_toggle=0 fsel_time=1
.include trim_codes.inc

* Newton's starting point in nodeset.inc: 0, 1 and 2 for tt, slow and fast, told apart by the
* passives as the trim codes are, and the crossings set their own
.param nodeset_corner={cap_carea > 1.6e-15 ? 1 : (cap_carea < 1.4e-15 ? 2 : 0)}

* supply
* A transient starts from supply_start times vdd. It stays at 1 except in the power-up benches,
* because ngspice's transient fallback for a hard operating point takes the time-zero value.
vavdd avdd 0 dc {vdd} ac {ac_supply} pwl(0 {supply_start*vdd} {ramp} {vdd})

* VREF through its source resistance
vvref vrefsrc 0 {vref_volts}
rvref vrefsrc vref 10k

* IBIAS from a current source with finite output resistance
iibias avdd ibias 10u
ribias avdd ibias 5meg

* 1 kohm differential source, 500 ohm a side
XRSP sp inp 0 rppd w=2u l=3.3u m=1 b=0
XRSN sn inn 0 rppd w=2u l=3.3u m=1 b=0

* trim pins through 1 kohm
vtrim0 t0 0 {vdd*(floor(trim_code/1)%2)}
vtrim1 t1 0 {vdd*(floor(trim_code/2)%2)}
vtrim2 t2 0 {vdd*(floor(trim_code/4)%2)}
vtrim3 t3 0 {vdd*(floor(trim_code/8)%2)}
vtrim4 t4 0 {vdd*(floor(trim_code/16)%2)}
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k
rtrim3 t3 trim3 1k
rtrim4 t4 trim4 1k

* FSEL through 1 kohm, 0 for 5 MHz and 1 for 1.25 MHz; fsel_toggle = 1 flips it at fsel_time
vfsel f0 0 pwl(0 {vdd*fsel} {fsel_time} {vdd*fsel} {fsel_time + 10n} {vdd*abs(fsel - fsel_toggle)})
rfsel f0 fsel 1k

* ADC sampling capacitors, 2 pF a side
XCLP outp 0 cap_cmim w=36.5u l=36.5u m=1
XCLN outn 0 cap_cmim w=36.5u l=36.5u m=1

XDUT inp inn outp outn vref ibias trim0 trim1 trim2 trim3 trim4 fsel avdd 0 zarvel
