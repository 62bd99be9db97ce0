Behavioural model
=================

``model/zarvel.va`` is the filter in Verilog-A, compiled with OpenVAF and loaded into ngspice as an OSDI device. It has the macro's pins, so a user can drop it into a system bench in place of the transistors. We use it for the records that are too long to run on transistors: fc at all 32 codes, long spectra over amplitude and two-tone spectra (see ``doc/model_records.rst``).

Equations
---------

Each biquad is the same loop of integrators as on the chip. With A and B the differential voltages of a biquad's two nodes and u its input,

.. code-block:: text

   tau_A dA/dt = g(u) - g(A) - g(B)          tau_A = Q / w0
   tau_B dB/dt = g(A)                        tau_B = 1 / (Q w0)
   g(v) = v + c3 v^3

so B/u = 1 / (s^2 / w0^2 + s / (Q w0) + 1). Every transconductor of the filter has the same size, so one c3 serves all four of a biquad, and the input and feedback terms cancel part of each other's distortion at low frequency, as they do on the chip. Biquad 1 has Q = 0.5412 and feeds biquad 2 with Q = 1.3066, and both share w0 = 2 pi fc, so fc is the -3 dB frequency of the whole filter.

The trim bits switch series segments of the trim resistor, so 1/fc is linear in each bit:

.. code-block:: text

   1/fc = (1 - step0 b0 - step1 b1 - step2 b2 - step3 b3 - step4 (b4 - 1)) / fc_mid

where fc_mid is fc at code 16. A pin reads as 1 above half of AVDD (a 50 mV wide tanh, to keep Newton smooth). The outputs sit at VREF, each through 10 ohm, with ``gain`` times B2 between them. Ripple on AVDD above 1 kHz reaches the differential output with ``supply_gain``. The model draws ``supply_current`` from AVDD and looks like 100 kohm at IBIAS.

Noise enters in two places, as the transistors' output spectrum asks for. White and flicker noise enter at the input and pass both biquads. White noise also enters biquad 2 alone, and that part falls by only 40 dB a decade above fc.

Parameters
----------

The model bench fits every parameter at each corner from runs of the blocks at that corner, through the same headers and netlists as every other bench (biquad 2 from its extracted layout, the other blocks from their schematics).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Fitted from
   * - fc_mid
     - fc at code 16
     - AC of the whole filter at code 16
   * - step0 to step4
     - fall of 1/fc for each bit, over 1/fc at code 16
     - AC at codes 17, 18, 20, 24 (one bit set above 16) and 0 (bit 4 cleared)
   * - gain
     - passband gain
     - the code 16 sweep at 100 kHz
   * - c3
     - third-order term of a transconductor, 1/V^2
     - DC sweep of one transconductor over +-0.4 V differential, outputs held at VREF, VTUNE and the CM control gate taken from the filter's operating point at the shipped code; v, v^3 and v^5 fitted over +-0.3 V
   * - supply_gain
     - AVDD to differential output at 1 MHz
     - AC from AVDD at the shipped code
   * - noise_density, noise_flicker, noise_biquad2
     - white and 1 kHz flicker density at the input, white density into biquad 2, each as seen at the output in the passband
     - ``.noise`` at the shipped code, 1 kHz to 10 MHz, fitted in power with each point weighted by its own level, and only positive terms kept
   * - supply_current
     - AVDD current
     - operating point at the shipped code

The bench then runs the fitted model in the transistors' own surroundings (``bench/source.inc``) at every code that it ran on transistors, and prints ``fc_error_pct``, the worst difference in fc. The specification holds it to 2 %. The codes are the six of the fit and the three that no bit fit sees directly: 15 (every lower bit against bit 4), 31 and the shipped code. At the fit codes the model agrees by construction, so the figure comes from codes 15 and 31, where the bits' steps are summed.

The same fit gives the trim's differential nonlinearity (``trim_dnl_lsb``). The LSB is the mean fall of 1/fc over the 31 code changes, and each change's fall is taken from the bits' steps. Our own row holds it within +-1 LSB, so the trim is monotonic and no step is more than twice the mean. The tester's search (a predicted code and its two neighbours) depends on that. The planted fault ``trim_segments_exchanged`` exchanges the resistor segments of bits 1 and 2 in the trim string, and this row catches it.

Agreement
---------

The sign-off runs from ``make check`` in ``.ci/run`` on clean clones of commits 881062a and cb0f728 both gave these figures from the model bench (leaf cells from their schematics, biquad 2 extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - fc_error_pct, worst of 9 codes (at code 15 or 31)
     - 0.57 %
     - 0.51 %
     - 0.55 %
   * - trim_dnl_lsb
     - -0.43
     - -0.31
     - -0.46
   * - c3
     - -0.114 /V^2
     - -0.140 /V^2
     - -0.094 /V^2
   * - supply gain at 1 MHz
     - -79.2 dB
     - -80.1 dB
     - -78.4 dB
   * - output noise, 1 kHz to 10 MHz, transistors
     - 242.9 uVrms
     - 203.5 uVrms
     - 281.0 uVrms
   * - output noise, 1 kHz to 10 MHz, model
     - 246.4 uVrms
     - 206.3 uVrms
     - 285.4 uVrms

The supply gain comes from the asymmetry of biquad 2's drawn layout, since the schematic cells are exactly symmetric. Over mismatch the transistors' worst PSRR is 71.1 dB, so the model's nominal supply gain is smaller than that of a real part. The fit puts no white noise at the input at any corner: all of it enters biquad 2, and the input carries only flicker noise. That split is a fit of the spectrum's shape, not a breakdown of the noise by block.

Running it
----------

``make model-check CORNER=slow`` runs the model bench at one corner (tt, slow or fast) and prints every figure. The run folder holds each deck and log, the transistor data (``filter_code*.txt``, ``filter_noise.txt``, ``sweep.txt``) and ``fit.model``, the fitted ``.model`` line. ``make model`` compiles the model into ``build/model/zarvel.osdi``. To use it, wrap the OSDI device in a subcircuit with the macro's name and load it with ``pre_osdi``:

.. code-block:: spice

   .subckt zarvel inp inn outp outn vref ibias trim0 trim1 trim2 trim3 trim4 avdd avss
   nfilter inp inn outp outn vref ibias trim0 trim1 trim2 trim3 trim4 avdd avss zarvel_fit
   .ends zarvel
   .model zarvel_fit zarvel fc_mid=4.882e6 step0=0.01837 ...

Limits of the model
-------------------

The model has no headroom. It keeps its cubic law at any amplitude, while the transistors were run only up to 0.6 Vppd (THD) and two tones of 0.3 Vppd each, so its figures at larger outputs are its own. It is also somewhat more linear than the transistors. At tt its THD at 0.6 Vppd is 0.9 dB lower, and its signal to IM3 with two tones of 0.3 Vppd is 2.5 dB higher (``doc/model_records.rst``), so the amplitudes and dynamic ranges taken from it lean optimistic. One cubic term cannot match both gaps, and we left the fit as it is, taken from one transconductor. Its Q values are the design's, not the transistors' (0.539 to 0.542 and 1.317 to 1.318), so its response near fc differs from theirs by less than 0.1 dB. Its common mode is exactly VREF, its supply gain is flat above 1 kHz, and it has no start-up, no loop dynamics and no mismatch.

Failures met
------------

Noise at the input alone. The first model had one white and flicker source at its input. Fitted to the transistors' passband density, it gave 181 uVrms at tt against their 244 uVrms, because above fc their output noise falls at only 40 dB a decade. Most of it comes from biquad 2's own transconductors and does not pass biquad 1. The white source into biquad 2 was added, and the fit now puts all the white noise there.

A bench that took 14 minutes at slow. The first bench swept the codes in one ngspice process with ``alterparam`` and ``reset``, with an ``op`` before each AC run. At the slow corner Newton's homotopies fail, so every operating point, including the one that each AC run makes for itself, is a transient power-up. The first took about 40 s, and each later one in the same process took longer, over 2 minutes in one trial. Each code now has its own deck with one analysis.
