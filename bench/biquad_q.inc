* Q of each biquad, included in .control after an ac sweep

* The deck defines h_biquad1 and h_biquad2, each biquad's own output over its input,
* and its sweep must reach down to 10 kHz, where the low-frequency gain is read.
* Q is the gain where the phase crosses -90 degrees over the gain at 10 kHz.

* biquad 1
let phase_biquad1 = cph(h_biquad1)*180/pi
let gain_biquad1 = mag(h_biquad1)
meas ac f0_biquad1 when phase_biquad1=-90
meas ac peak_biquad1 find gain_biquad1 when phase_biquad1=-90
meas ac low_biquad1 find gain_biquad1 at=10k
let q_biquad1 = peak_biquad1/low_biquad1
echo "q_biquad1 = $&q_biquad1"

* biquad 2
let phase_biquad2 = cph(h_biquad2)*180/pi
let gain_biquad2 = mag(h_biquad2)
meas ac f0_biquad2 when phase_biquad2=-90
meas ac peak_biquad2 find gain_biquad2 when phase_biquad2=-90
meas ac low_biquad2 find gain_biquad2 at=10k
let q_biquad2 = peak_biquad2/low_biquad2
echo "q_biquad2 = $&q_biquad2"
