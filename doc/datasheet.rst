cadtrilevel
===========

Second-order tri-level delta-sigma modulator, SKY130 1.8 V
-----------------------------------------------------------

cadtrilevel is a switched-capacitor delta-sigma modulator macro for the sensor input of a
microcontroller. It converts a differential input of up to ±0.9 V into a three-level bitstream at
256 kHz, for a 1 kHz band at an oversampling ratio of 128. It wakes from a leakage-only power-down
in under 20 us, converts for a few milliseconds and powers down again. The decimation filter is
not part of the macro.

The loop is a feedforward (CIFF) structure with two delaying integrators and a tri-level
quantizer. The DAC of the first integrator is one capacitor pair per side, driven to +Vref, zero
or −Vref. Both non-zero levels use the same pair with opposite signs, so the DAC is linear without
element matching. The NTF has both zeros at DC and an out-of-band gain of 1.5.

::

               +---------+  x1  +---------+  x2
    INP/INN -->| integ1  |----->| integ2  |-----+
       |       | ota1,   |  |   | ota2    |     |
       |       | Cs1 Cd1 |  |   +---------+     |
       |       | Ci1     |  |                   v
       |       +---------+  +-------------> +-------+   +------+
       |            ^                       | ffsum |-->| comp |--> DP
       +----------------------------------->|  x2   |-->| comp |--> DN
                    |                       +-------+   +------+
                    |   +--------+                          |
                    +---| dacdrv |<-------------------------+
                        +--------+
      CLK --> clkgen (phases)     ENABLE --> seq (RUN, RST, READY), bias

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VDDD, VSS
     - supply
     - analog and logic supplies, one ground
   * - INP, INN
     - input
     - differential input, common mode 0.9 V, ±0.45 V per side at full scale
   * - REFP, REFN, VCM
     - input
     - reference, 1.35, 0.45 and 0.9 V
   * - IBIAS
     - input
     - bias current, 5 uA into the pin, gated with ENABLE by its source
   * - CLK
     - input
     - sampling clock, 256 kHz, 50% duty, VDDD levels
   * - ENABLE
     - input
     - asynchronous, low is power-down, low while the supplies rise
   * - READY
     - output
     - high once the integrators have settled after ENABLE
   * - DP, DN
     - output
     - code: DP high is +1, DN high is −1, neither is 0; never both

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD (VDDD tracks VDDA)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - −40
     - 27
     - 85
     - °C
   * - REFP − REFN (full scale, differential)
     -
     - 0.9
     -
     - V
   * - VCM − (REFP + REFN) / 2
     -
     - 0
     -
     - mV
   * - IBIAS
     -
     - 5
     -
     - uA
   * - CLK frequency
     -
     - 256
     -
     - kHz
   * - CLK and ENABLE edges
     -
     - 2
     -
     - ns

Electrical characteristics
--------------------------

All figures come from the clean-clone CI run of commit 37da587 (``signoff run
signoff/cadtrilevel.toml``), with Cs1 = Cd1 = 6 pF and Ci1 = 12 pF, unless the row names another
run. Transistor rows simulate integ1 as
its extracted layout (capacitance) and every other cell from its schematic. Model rows run the
real-number model on parameters that block runs made at the same corner through the same netlist,
with the noise estimated from .noise and held at its kT/C floor in each phase. The SNDR is the
worst of 64 seeds (noise and capacitor mismatch) at each of three offsets of the first integrator,
its systematic value and ±6 mV, the offset row's limit. The corners are ss_cold (ss, 1.62 V, −40 °C, resistors and
capacitors high), tt (1.8 V, 27 °C) and ff_hot (ff, 1.98 V, 85 °C, resistors and capacitors low).

.. list-table::
   :header-rows: 1
   :widths: 34 18 9 9 9 11 10

   * - Parameter
     - Condition
     - ss_cold
     - tt
     - ff_hot
     - Limit
     - Source
   * - SNDR, DC to 1 kHz, worst of 192 runs
     - −3 dBFS, 1 kHz, 2^16 clocks, Hann
     - 86.09
     - 85.18
     - 85.02
     - ≥ 84 dB
     - model
   * - SNDR, median of the same runs
     - same
     - 87.54
     - 87.03
     - 86.78
     -
     - model
   * - SNDR, ideal loop
     - same
     - 92.5
     - 92.5
     - 92.5
     -
     - model, ideal mode
   * - SNDR at a low tone
     - −3 dBFS, 332 Hz
     - 72.36
     - 72.81
     - 73.36
     -
     - model
   * - Largest in-band spur, largest of 192 runs
     - −3 dBFS, 1 kHz
     - −92.37
     - −91.17
     - −91.09
     - dBc
     - model
   * - Windowed DC error, worst window start
     - −0.5 FS / +0.5 FS, triangular window of 256 clocks
     - 0.006 / 0.006
     - 0.000 / 0.000
     - 0.006 / 0.012
     - ±0.5 % FS
     - extracted
   * - Model minus transistors, mean over window starts
     - −0.5 FS / +0.5 FS
     - −0.002 / 0.002
     - −0.002 / 0.004
     - 0.000 / −0.004
     - ±0.2 % FS
     - model and extracted
   * - Sine amplitude error
     - −3 dBFS, 1 kHz, sinc3 and fit
     - 0.003
     - −0.008
     - 0.001
     - ±0.5 % FS
     - extracted
   * - First-integrator offset, abs(mean) + 3 sigma
     - 30 mismatch samples
     -
     - 4.32
     -
     - ≤ 6 mV
     - extracted
   * - ota1 DC gain
     - outputs at VCM
     - 73.4
     - 74.1
     - 71.4
     - ≥ 66 dB
     - extracted
   * - ota1 DC gain over the swing
     - VCM ± 0.25 V per side
     - 71.9
     - 72.9
     - 69.7
     - ≥ 66 dB
     - extracted
   * - ota1 / ota2 phase margin
     - integrating phase
     - 96.9 / 87.8
     - 90.0 / 87.6
     - 88.6 / 87.4
     - ≥ 60°
     - extracted / schematic
   * - ota1 / ota2 common-mode loop phase margin
     -
     - 90.1 / 88.6
     - 89.4 / 89.0
     - 89.3 / 89.3
     - ≥ 45°
     - extracted / schematic
   * - ENABLE to READY and settled
     - worst of three ENABLE phases
     - 17.5
     - 17.5
     - 17.5
     - ≤ 20 us
     - extracted
   * - READY after the integrators settled
     - ENABLE at phase 0.48 / 0.52
     - 7.8 / 11.7
     - 7.8 / 11.7
     - 7.8 / 11.7
     - ≥ 0 us
     - extracted
   * - VDDA current in power-down
     - ENABLE low, CLK running
     -
     -
     - 1.65
     - ≤ 500 nA
     - extracted
   * - Active power
     - all supplies, reference and bias
     -
     - 87.6
     -
     - ≤ 300 uW
     - extracted
   * - Comparator decision time
     - 1 mV, 0.9 V common mode
     - 2.94
     - 1.56
     - 1.33
     - ≤ 5 ns
     - schematic
   * - Comparator window minus decision time
     - 0.1 mV, cclk from the clock generator
     - 5.76
     - 2.67
     - 1.30
     - ≥ 10 ns
     - schematic
   * - Comparator offset, abs(mean) + 3 sigma
     - 30 mismatch samples
     -
     - 19.0
     -
     - ≤ 15 mV
     - schematic
   * - Clock non-overlap gap
     -
     - 24.0
     - 15.6
     - 11.95
     - ≥ 10 ns
     - schematic
   * - Switch on-resistance, Cs1, Cd1 and Ci1 paths
     - over the range each passes
     - 3.35
     -
     -
     - ≤ 5 kohm
     - schematic
   * - Sequencer setup slack
     - ss_n40C_1v60 library, 5% derate
     - 1951.9
     -
     -
     - ≥ 0 ns
     - routed
   * - Decimator setup slack (READY recovery)
     - ss_n40C_1v60 library, 5% derate
     - 387.3
     -
     -
     - ≥ 0 ns
     - routed
   * - Decimator hold slack
     - ff_n40C_1v95 library, 5% derate
     -
     -
     - 0.268
     - ≥ 0 ns
     - routed
   * - Sequencer hold slack
     - ff_n40C_1v95 library, 5% derate
     -
     -
     - 0.253
     - ≥ 0 ns
     - routed
   * - Routing DRC and antenna violations
     - stock flow, sky130hd, one routed design
     -
     - 0
     -
     - 0
     - routed

The worst window start of the DC error is taken over the three window starts that a record of 289
codes holds after 32 settling clocks. Every DC figure is a multiple of 1/16512 (0.0061% FS), the
smallest weight of the window.

Wake-up timing
--------------

ENABLE powers the bias at once. The sequencer starts the clock generator on the first rising CLK
edge after a falling one and holds both integrators in reset for two clocks while the bias settles.
The reset driver releases them 3.5 to 5.9 ns after the next phase 1 begins, whatever the
sequencer's gate delays, and READY rises one clock later. READY therefore follows ENABLE by
13.75 to 17.5 us, depending on where ENABLE falls in the CLK period, and the integrators have
settled 7.8 to 11.7 us before it at every corner (wake bench, integ1 extracted, CI run of
37da587) and at the three crossings of ``make crossings`` (commit bcc05e5, schematic with integ1
extracted, the wake deck with short steps through every CLK edge; Crossings record). At the release the
output common modes step by at most 4.9 mV, within half of the 10 mV band that defines settled
(wake runs with short steps, note Wake: the common-mode step at the reset release). A low pulse on ENABLE of any length clears the
sequence, and READY is low whenever ENABLE is low, also with CLK stopped.

.. image:: wake_tt.png

Decimator
---------

The decimator (dec) is a sinc3 filter in the logic supply, clocked by CLK and held in reset while
READY is low. It reads DP and DN at each rising CLK edge as +1, −1 or 0 and delivers a word every R
clocks. Every rate has the same full scale, so a word reads the input directly in units of 2\ :sup:`23`
per 0.9 V.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - OSR[1:0]
     - input
     - ratio R: 00 is 32, 01 is 64, 10 is 128, 11 is 256; static while READY is high
   * - WORD[23:0]
     - output
     - two's complement; −0.9 V reads −2\ :sup:`23` and +0.9 V reads 2\ :sup:`23` − 1 (saturated)
   * - VALID
     - output
     - high for one CLK period with each new word
   * - SETTLED
     - output
     - high from the third word after READY

.. list-table::
   :header-rows: 1

   * - R
     - word rate
     - first settled word after READY
     - droop at 1 kHz
   * - 32
     - 8 kHz
     - 375 us
     - −0.67 dB
   * - 64
     - 4 kHz
     - 750 us
     - −2.7 dB
   * - 128
     - 2 kHz
     - 1.5 ms
     - −11.8 dB
   * - 256
     - 1 kHz
     - 3 ms
     - sinc3 null

A word covers the 3R − 2 codes before it, so the third word after READY is the first that holds no
code from before it. An OSR change while READY is high restarts the filter as a reset would. R = 32
serves a tone up to the 1 kHz band edge, where the droop is small. R = 128 and 256 serve DC and slow
sensor signals.

The words' figures come from the model bench (real-number model, seed 1 at the corner's own offset
of the first integrator, noise from .noise of the blocks) in the clean-clone CI run of commit
37da587.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit (project row)
   * - SNDR of the words at R = 32, −3 dBFS 1 kHz
     - 87.04 dB
     - 86.55 dB
     - 86.11 dB
     -
   * - bitstream SNDR of the same run less that of the words
     - 0.15 dB
     - 0.72 dB
     - 0.19 dB
     - 0.5 dB at most (missed at ss_cold)
   * - rms noise of 64 settled words at R = 128, worst of 0 and ±0.5 FS
     - 10.4 uV
     - 12.8 uV
     - 11.6 uV
     - 28 uV at most
   * - mean of those words less the input, largest
     - 0.0036% FS
     - 0.0027% FS
     - 0.0043% FS
     - ±0.5% FS

At ss_cold the decimation to R = 32 aliases shaped quantization noise from around 8 kHz into the
band, which costs 0.2 to 0.9 dB over seeds 1 to 16 (note Sinc3 decimator).

.. image:: words_spectrum.png

Application notes
-----------------

- Reference. REFP, REFN and VCM are taken from a low-impedance source with 100 nF to ground on
  each. Keep VCM at the midpoint of REFP and REFN: the only error of the tri-level DAC is
  (Cd1p − Cd1n)·(2·VCM − REFP − REFN), which a 0.1% pair mismatch and a VCM error of 20 mV put at about −93 dB
  (hand calculation).
- Bias. IBIAS sinks 5 uA. The series switch of the bias block disconnects the pin in power-down,
  but the source should be gated with ENABLE all the same.
- Clock. CLK must run whenever ENABLE is high. The integrators settle in phase 2 (CLK low), so a
  duty cycle far from 50% costs settling time.
- ENABLE. It is asynchronous. Hold ENABLE low while VDDA and VDDD rise. Only ENABLE low clears
  the sequencer, so with ENABLE high at power-up READY can rise with the integrators never reset.
  Codes before READY are not valid. The first 32 codes after READY still carry the start-up
  transient of the loop and are left out of every DC figure below.
- Output. DP and DN change shortly after the falling CLK edge and are stable at the rising edge,
  where they are read, and where the decimator reads them.
- Low tones. For tones below about 340 Hz the chosen NTF leaves the third harmonic in band at
  about −72 dBc, so the SNDR there is about 72 dB. This is a property of the loop, seen in the
  ideal model as well.

Plots
-----

The model spectrum, the decimated words, the SNDR sweeps, the DC transfer and the wake-up waveform
are drawn by ``make plots`` (python/cadtrilevel/datasheet.py) from the run folders of the
clean-clone CI run of commit 37da587 and from model runs on the parameters of that run. The DC transfer puts the
transistor points (mean over the window starts, integ1 extracted) on the model's curve, with the
model's noise off. The two transistor spectra come from ``make spectrum`` and are described under
Not met.

.. image:: model_spectrum.png

.. image:: model_sndr.png

.. image:: dc_transfer.png

.. image:: spectrum_tt.png

.. image:: spectrum_ss_cold.png

.. image:: integ1_layout.png

Not met
-------

- The comparator offset is 19.0 mV (abs(mean) + 3 sigma over 30 samples at tt, schematic, CI
  runs of b184451 and 0c533bb) against its budget of 15 mV. A StrongARM with an 8/0.9 pair met the budget, but its
  kickback lifts the common mode of x2 by about 8 mV inside each comparator window, and the wake
  rows then missed (single wake runs at tt, integ1 extracted, comparator offset note).
- The comparator window minus the decision time for 0.1 mV is 1.30 ns at ff_hot (schematic, CI runs
  of b184451 and 0c533bb) against the 10 ns asked of a window of tens of ns. The comparators decide within the short window of the
  clock generator, and a longer window is not built.
- The SNDR with 2 dB of margin (86 dB, a project row) is met only at ss_cold, and the stretch SNDR
  of 88 dB is missed at every corner (85.02 to 86.09 dB, model, CI run of 0c533bb). With kT/C at its
  floor the first integrator's noise is still over its budget at tt and ff_hot with the 1.5 pF
  units, and the model with every first-integrator noise removed reads 86.19 dB at ff_hot, so the
  margin needs a first integrator with almost no noise (notes First-integrator noise against its
  budget and SNDR margin).
- ota1's DC gain over VCM ± 0.25 V per side is 63.75 dB at the crossing of ff, 85 °C and 1.62 V
  against 66 dB (``make crossings`` on commit 6a2e465, extracted). Its gain at VCM there is 70.98 dB,
  and the model at that crossing reads a worst SNDR of 85.47 dB over 192 runs (Crossings record).
- The words at R = 32 lose 0.72 dB of SNDR against the bitstream at ss_cold (model, seed 1, CI run
  of 37da587) against the 0.5 dB of the project row, because the decimation aliases shaped noise
  into the band. No offset trim is built yet, and the offset row judges the untrimmed part.
- The stretch offset of 3 mV is missed (4.32 mV, extracted, CI run of 0c533bb; 3.25 mV with the
  0.5 pF units in the run of 45ceafc).
- Tones below about 340 Hz give an SNDR near 72 dB (model, CI run of 0c533bb), from the third harmonic that the chosen
  NTF leaves in band.
- The model's SNDR sweep at 1 kHz refused the points from −60 to −25 dBFS at every corner, because
  a spur 28 to 59 dB below the tone, near −85 dBFS, stands two bins below it (``make plots`` on the
  CI run of 0c533bb). Two bins are 7.8 Hz, close to the rate at which a DC input of the first
  integrator's systematic offset in the model (19 to 32 uV) steps the loop (5 to 9 Hz, hand
  estimate), so the spur is taken to be the tone's beat with that offset. This was not checked
  further. The points are left out of the plot. With the 0.5 pF units (offset 79 uV at tt) only
  −45 and −40 dBFS at ss_cold were refused.
- The transistor records of ``make spectrum`` on commit 6a2e465 (four of 2048 clocks at each
  corner, −3 dBFS at 625 Hz, the tone at 0, 90, 180 and 270°, integ1 extracted with its 1.5 pF
  units) read 32.72 dB at tt and 38.48 dB at ss_cold, against 85.61 and 86.81 dB for the model at
  the same tone phases with its noise off, with a white floor near −40 dBc.
  Every record breaks 3.5 to 4.5 ms into the run. In a diagnostic run of the tt record, single
  long steps at a phase 1 edge and after the wrap of the CLK pattern flip the latch that the
  reset driver holds on ph1, and the integrators are reset for up to 26 ns, 11 times in 4.7 ms.
  The same run with the earlier reset driver has no pulse. The flips are numerical. The decks of
  commit 29828ef draw CLK with its wrap 400 ns before the rising edge and a corner every 2 ns
  through the phase edges, and diagnostic runs of the tt and ss_cold records to 4.7 ms on them
  have no pulse. On those decks (``make spectrum`` on commit 29828ef, the records that the two plots
  show) the four records read 89.65 dB at tt and 87.23 dB at ss_cold against 85.61 and 86.55 dB for
  the model at the same tone phases, inside the spread of 16 model groups (84.94 to 90.51 and 84.83
  to 90.28 dB), with no reset pulse and every clock phase kept (note Transistor records on the
  1.5 pF integrator).
- The records of commit ee41ae3, with the 0.5 pF units and the earlier reset driver, agreed with
  the model within its spread: 88.03 dB against 90.22 dB at tt and 89.48 dB against 88.26 dB at
  ss_cold, inside the range of 16 groups of four later model records (85.20 to 91.03 and 83.13
  to 89.76 dB), which is wide, because a 2048-clock record holds seven noise bins in band. Every
  record kept one phase 1, one phase 2 and one comparator clock in each of its 2133 or 2134
  periods. 27 to 48 codes a record differed from the sign of the comparator input at the clock
  edge, for inputs of up to 9.9 mV.
- The tt record at 0°, run again with a breakpoint every 0.08 ns through each comparator decision
  (``spectrum_decisions`` deck, circuits of commit 45ceafc, integ1 extracted), reads 92.45 dB against 92.72 dB for
  the model, where the same record with the ordinary steps reads 90.20 dB. On that record the
  difference moves with the time step through the decisions and is taken as numerical (note
  Decisions in the tt spectrum record).
  Most of the tt gap lies in the record at 270° (84.65 dB against 92.68 dB), which was not rerun
  with the short steps.
