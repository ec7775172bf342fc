# Real-number loop model

The model (rtl/model/cadtrilevel_model.sv) steps the charge equations of the loop once per clock, with each integrator written as its two half circuits. The p side is the one whose sampling capacitor takes INP, and every voltage below is taken against VCM (inputs, DAC plates, summing inputs) or against the output common mode (integrator outputs). The sign σ is +1 on the p side and −1 on the n side. The comparators fire on the falling clock edge, and both integrators move in the phase 2 that follows, so the whole step is taken on that edge.

| port | dir | description |
|---|---|---|
| clk | in | modulator clock, high is phase 1 |
| enable | in | bias on, low is power-down (states and code latches cleared) |
| run | in | clock generator enable, low stops the loop where it is |
| rst | in | integrator states held at zero, code latches cleared |
| u | in | differential input, V (real) |
| dp, dn | out | code latches of the two comparators |
| settled | out | bias within 1% and both integrator common modes within 10 mV |

| plusarg | meaning |
|---|---|
| +params=FILE | parameter file, `name = value` a line; a missing or unreadable name stops a normal run |
| +ideal | architecture capacitors, 0.9 V reference, no error and no noise; the file is not used |
| +noise=0 | noise off, every other error kept |
| +seed=N | seed of the mismatch and noise draws (default 1) |
| +integ1_offset_v=X | offset of the first integrator in V, in place of the file's value (also under +ideal) |
| +phase_deg=X | phase of the testbench's tone in degrees (model_tb, default 0) |

## Equations

One clock, for each side, with v the code of this clock:

    A(x)      = gain table of the OTA at differential output x, linear in dB, held at its ends
    sample    = σ (u + integ1_offset_v + noise) / 2
    dac       = σ v vref / 2
    Ct1       = Cs1 + Cd1 + Ci1 + Cp1
    Ci1 o1' + Ct1 o1' / A1(x1') = Ci1 o1 + (Ci1 + Cp1) o1 / A1(x1) + Cs1 sample − Cd1 dac
    Ct2       = Cs2 + Ci2 + Cp2
    Ci2 o2' + Ct2 o2' / A2(x2') = Ci2 o2 + (Ci2 + Cp2) o2 / A2(x2) + Cs2 o1

The left side is the charge on the virtual ground at the end of phase 2, whose error is −o/A. The right side is the charge held there through phase 1 plus the charge that the sampling and DAC plates bring, since their top plates sit at the virtual-ground level in phase 1. The implicit gain at the new output is refined twice. The second integrator takes o1 of phase 1, so both integrators delay.

Each half output then settles from o towards its final value o' over t_phase2_s, slewing first and then settling linearly ("Behavioral modeling of switched-capacitor sigma-delta modulators", Malcovati et al., IEEE Trans. Circuits Syst. I, 2003). With Δ = o' − o, τ = 1/(2π ugf) and a half-circuit slew rate S = slew_vps/2:

    |Δ| ≤ S τ:              o(T) = o' − Δ exp(−T/τ)
    otherwise ts = |Δ|/S − τ
      T ≤ ts:               o(T) = o + sign(Δ) S T
      T > ts:               o(T) = o' − sign(Δ) S τ exp(−(T − ts)/τ)

After the step the CMFB is taken as ideal: x1 = o1p − o1n, and the halves are reset to ±x1/2 (likewise x2). Without this, unequal capacitors on the two sides drive a common mode that grows without bound.

The summing node of each side of each array, reset to VCM in phase 2, moves in phase 1 to

    s = (cu u_side + c1 o1_side + c2 o2_side + ct t_side) / (cu + c1 + c2 + ct + cps)

with the threshold plate at t = −vref/2 (REFN) on the p side and +vref/2 (REFP) on the n side. The first array takes the p inputs on its p side and decides y > 1/2; the second takes them swapped and decides y < −1/2. A comparator decides high when sp − sn exceeds its trip point, which is its offset (comp1_offset_v for DP, comp2_offset_v for DN) plus comp_hysteresis_v after a stored high. The DAC takes v = +1 when DP is high and DN low, −1 for the reverse, and 0 otherwise, so DP acts only while DN is low and DN only while DP is low.

Every capacitor except the parasitic ones (Cp1, Cp2, cps) gets a relative error of mim_sigma / sqrt(C / 0.5 pF) times a unit normal draw on top of its drawn value, so Cs1 and Cd1 of 6 pF count as 12 such plates, Ci1 as 24 and Cs2 as half of one. The noise is two seeded white sequences referred to u, one of variance ktc1_v2 + ota1_noise_v2 and one of variance 128 · ota1_flicker_v2, which puts exactly ota1_flicker_v2 into the band. Every noise figure of the parameter file is an estimate from .noise, and ktc1_v2 is held at or above the kT/C of the sampled capacitors in each phase:

    floor     = Σ over both sides of kT (Cs1 + Cd1) / Cs1²
    ktc1_v2   = max(phase 1 .noise, floor) + max(phase 2 switch .noise, floor)

The kit's MOS noise model under-reads a switch in triode, while the charge left on Cs1 and Cd1 carries at least kT/C whatever the switch. The figures are set out in the note "First-integrator noise against its budget".

The draws come from a xorshift64* generator with a Box-Muller step, which repeats exactly in Verilator and Icarus. $dist_normal was dropped because the Verilator build gave other codes than Icarus with it, and noise that moved the SNDR by 0.1 dB against 4 dB with Icarus, unless another process read the seed or the noise value (the codes of runs with and without such a probe differed, and Icarus agreed with the probed runs).

## Parameters

The parameter file is written by the block runs at each corner. Its format and sources are set out with the block characterisation; the model uses the names below.

| name | use in the model |
|---|---|
| vref_v | DAC levels ±vref/2 per side, threshold plates |
| t_phase2_s | settling time of both integrators (t_phase1_s and temp_c are read and checked, not used) |
| cs1p/n, cd1p/n, ci1p/n, cp1p/n | first integrator half circuits |
| cs2p/n, ci2p/n, cp2p/n | second integrator half circuits |
| cu, c1, c2, ct, cps | every side of both summing arrays, each capacitor with its own mismatch draw |
| mim_sigma | relative sigma of one 0.5 pF unit |
| ota1_points, ota1_vout_K, ota1_gain_db_K | gain table of ota1 against x1 |
| ota1_ugf_hz, ota1_slew_vps | settling of the first integrator |
| ota2_* | the same for ota2 against x2 |
| integ1_offset_v | added to u in the first integrator only |
| ktc1_v2, ota1_noise_v2, ota1_flicker_v2 | noise, referred to u |
| comp1_offset_v, comp2_offset_v, comp_hysteresis_v | comparator trip points |
| bias_settle_s, cm_step_v, cm_tau_s | wake (optional) |

The three wake parameters are optional, also in a normal run, with typed defaults from the transistor runs. bias_settle_s = 4.1 us is the time the bias took to bring the ota1 supply within 1% at tt and ss_cold (bias note). cm_step_v = 5.7 mV is the largest distance of any integrator common mode from its final value from the release on (wake note, ss_cold). cm_tau_s = 2.3 us comes from the earlier ota2 step of 23 mV, which fell within 10 mV in 1.9 us (wake note). settled rises bias_settle_s after ENABLE, and, if cm_step_v exceeds 10 mV, no earlier than cm_tau_s · ln(cm_step_v / 10 mV) after the reset release. With the defaults it rises 4.1 us after ENABLE.

## Testbench and measurement

model_tb raises ENABLE, holds the reset for four clocks and releases it at the start of a phase 1. The input of clock n is applied at the start of its phase 1, with the tone's phase counted from the release:

    u[n] = A sin(2π f n / fclk + φ),   A = vref · 10^(amplitude_dbfs / 20),   φ = phase_deg · π / 180
 +settle=N clocks run before the +points=N codes are written, and the testbench prints clocks, mean_code, both_high, the x1 and x2 peaks and settled_us. python/cadtrilevel/model.py builds it (`make model`, build/model/model_tb) and runs it, and fails on a non-zero exit, a missing or garbled figure or codes file, a count other than the one asked for, or DP and DN high together.

python/cadtrilevel/spectrum.py measures the SNDR of a record with one tone on an FFT bin. It uses a periodic Hann window, under which a tone on bin k fills bins k − 1, k and k + 1 alone, and these are the signal. Bins 0 and 1 hold the DC level and are left out. The noise is the sum of bins 2 to 256 (1 kHz, the band edge of a 2^16-point record at 256 kHz) without the signal bins, plus the noise under every signal bin that lies in the band. That noise is read from the noise-only bins k ± 2 and k ± 3: bin k + d takes the value on the straight line from the mean of bins k − 3 and k − 2 to the mean of bins k + 2 and k + 3, and the same amount is taken off the signal. For the band-edge tone at bin 256 the bins 255 and 256 are put back (bin 257 lies outside the band), which hold about 3.8% of the shaped in-band noise. A tone below bin 5 is refused, because its bins k − 3 and k − 2 fall on the DC bins. A tone that is not on a bin is refused, as is a record whose largest in-band bin is not the tone or whose bins k ± 2 and k ± 3 reach −60 dBc, which a tone half a bin off does.

The straight line is exact for a noise density that is linear over the seven bins. Averaged over 100 records (seeds 1 to 100) of white noise through (1 − z^−1)² with a tone on bin 256, the noise reads 0.02 dB above the records' own bins 2 to 256, where nothing put back reads 0.17 dB low. A 2048-point record with the tone on bin 5 and the band edge at bin 8 puts back three of its seven bins. Over 2000 records white noise reads 0.03 dB high there (2.4 dB low with nothing put back), but (1 − z^−1)² noise, which curves up steeply over bins 2 to 8, reads 1.2 dB high, against 1.3 dB low with nothing put back. Records of that length should therefore be compared with each other rather than with a longer record.

The model bench (benches/model_bench.py) runs a −3 dBFS tone on bin 256 (exactly 1 kHz) after 512 settling clocks, for seeds 1 to 64 (mismatch and noise draws) at each of three offsets of the first integrator: the file's integ1_offset_v and ±6 mV, the limit of the offset row, which covers every part that passes it. The noise-free SNDR moves by several dB with a DC level at the input, so a single run is a best case. sndr_db, which the locked row reads, is the worst of the 192 runs, and the bench also prints sndr_median_db, sndr_worst_seed, sndr_worst_offset_mv and the count of runs (sndr_runs), and keeps the codes of the worst run as codes_sndr.txt. spur_db and the x1 and x2 peaks are the largest of the 192 runs. The bench stops with an error if it ran fewer than 192, because the worst of 16 seeds at each offset read up to 1 dB above the worst of a longer sweep. sndr_ideal_db is one +ideal run at 1 kHz, and sndr_330_db one run on bin 85 (332.03 Hz) at seed 1 and the file's offset. At most two model runs go at once.

## Results

All figures come from the model. The two file rows come from `SIGNOFF_DIR=DIR python3 benches/model_bench.py --params FILE` on commit 6a2e465, 192 runs each. The tt row comes from the model bench of the clean-clone CI run of commit 0c533bb, whose parameters are block runs at tt on the extracted integ1 (1.5 pF units) and the schematics of the other blocks, with the noise estimated from .noise and held at its kT/C floor. The same run gives 86.09 dB at ss_cold and 85.02 dB at ff_hot.

| run | worst SNDR at 1 kHz | worst seed, offset | median | SNDR at 332 Hz | largest spur | x1 / x2 peak |
|---|---|---|---|---|---|---|
| clean.txt | 88.97 dB | 1, −6 mV | 89.46 dB | 72.39 dB | −96.09 dBc | 0.415 / 0.494 V |
| typical.txt | 85.11 dB | 62, +1 mV (file) | 86.29 dB | 72.27 dB | −92.79 dBc | 0.427 / 0.523 V |
| tt block runs | 85.18 dB | 43, +0.027 mV (file) | 87.03 dB | 72.81 dB | −91.17 dBc | 0.432 / 0.498 V |

The +ideal run reads 92.50 dB at 1 kHz in every bench run. typical.txt is a typed set, not a block run. It holds the drawn capacitors, cp1 = 0.35 pF, a gain of 72 dB falling to 62 dB at ±0.6 V, ugf 2.5 MHz and 1.8 V/us for ota1, integ1_offset_v = 1 mV, comparator offsets of 5 and −4 mV with 1 mV of hysteresis, mim_sigma = 0.1%, and noise from the budget of the architecture at 27 C (ktc1_v2 = 1.6e-8, ota1_noise_v2 = 6.4e-9, ota1_flicker_v2 = 4e-11 V²). clean.txt is the same file with every error and noise set to zero and 120 dB of gain, so all its seeds give the same codes and only the offset moves its SNDR. The low tone stays near 72 dB in every run because the ideal loop puts its third harmonic in band at −72.5 dBc there, as the architecture notes.

The tt figure meets the 84 dB row by 1.2 dB, misses the 86 dB of the sndr_margin row and misses the 88 dB stretch. Its worst run sits at the file's offset, and the median is 1.85 dB above the worst, so the spread comes from the seeds as much as from the offset. In earlier single-seed runs, before the noise under the tone was put back, the comparator offsets alone cost 0.2 dB and the hysteresis 0.9 dB.

The bench takes about 23 CPU s for its 194 model runs. At tt the block runs took 67 CPU s and the whole bench 90 CPU s in the CI run above, on a machine shared with other runs, and `make model` takes about 15 CPU s.

## What the model leaves out

- Noise of the second integrator, the summing arrays and the comparators. It is shaped by the loop and is taken as small.
- Reference noise and reference settling: REFP, REFN and VCM are ideal, and VCM is exactly their midpoint, so the DAC residue (Cd1p − Cd1n)(2 VCM − REFP − REFN) is zero.
- Clock jitter, and any timing beyond the length of phase 2.
- The spectrum of the flicker noise, which is taken as white with the same in-band power.
- Offset of the first integrator from mismatch in a single run; integ1_offset_v is the systematic part, and the bench covers the rest by running the limits of the offset row.
- Switch resistance, charge injection that depends on the signal, the voltage coefficient of the MIM capacitors, and settling of the summing nodes.
- Settling that continues in phase 1, after the sampling plates have left the virtual ground.
- Comparator decision time and metastability, and every common-mode effect, since the CMFB is ideal.
