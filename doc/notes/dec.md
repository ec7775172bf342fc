# Sinc3 decimator

The decimator (rtl/dec.sv) turns the tri-level bitstream on DP and DN into 24-bit words at CLK/R, with R = 32, 64, 128 or 256 set by OSR. It is a Hogenauer sinc3 filter: three integrators that run at CLK and three combs that run once per word, with no multiplier. Every register is 2 + 3·log2(256) = 26 bits wide and wraps. Any sinc3 sum of codes in {−1, 0, +1} lies within ±R³ ≤ ±2^24, which 26 bits hold with their sign, so the wrapped result is exact.

| port | dir | description |
|---|---|---|
| clk | in | CLK, 256 kHz |
| ready | in | READY, low holds the filter in reset (asynchronous) |
| dp, dn | in | bitstream, read at the rising CLK edge (DP high is +1, DN high is −1, both low is 0) |
| osr[1:0] | in | rate R, held still while READY is high |
| word[23:0] | out | two's complement, full scale 2^23 |
| valid | out | high for one CLK period with each new word |
| settled | out | high from the third word after READY |

## Scaling and saturation

The DC gain of the filter is R³, so each rate gets its own shift to bring a constant input of ±1 to ±2^23.

| OSR | R | word rate | gain R³ | scaling |
|---|---|---|---|---|
| 00 | 32 | 8 kHz | 2^15 | left shift of 8 |
| 01 | 64 | 4 kHz | 2^18 | left shift of 5 |
| 10 | 128 | 2 kHz | 2^21 | left shift of 2 |
| 11 | 256 | 1 kHz | 2^24 | right shift of 1, rounded half to even |

At R = 256 the dropped bit is rounded half to even: one is added to the halved sum when both bit 0 and bit 1 of the sum are set. This keeps the rounding free of bias, and the error is at most half an LSB (6·10^−8 FS).

A constant −1 reads −2^23 (800000) in every mode. A constant +1 would read +2^23, which does not fit in 24 bits, so the word saturates at 2^23 − 1 (7fffff) instead of wrapping to −2^23. Only a window of 3R − 2 codes that are all +1 reaches that sum, so no other input is clipped.

## Timing

The three integrator sums ripple through in one clock, so the word taken on the last edge of a window already includes that edge's code. Counting the first rising edge after READY as edge 1, words are taken on edges R, 2R, 3R and so on. VALID is high for the period after each of these edges and WORD holds its value until the next one. READY from the sequencer rises just after a rising edge, so edge 1 is the next one, which is also the edge of the first code after READY in the benches' reader.

The impulse response is 3R − 2 clocks long, so word k covers edges (k − 3)R + 3 to kR. The third word is the first whose window holds no code from before READY, and SETTLED rises with it. Words one and two are partial sums, since the filter starts from zero.

| register | bits | reset |
|---|---|---|
| integ1, integ2, integ3 | 26 each | 0 |
| comb1_delay, comb2_delay, comb3_delay | 26 each | 0 |
| phase | 8 | 0 |
| word | 24 | 0 |
| valid, settled | 1 each | 0 |
| word_count | 2 | 0 |
| running, held_osr | 1, 2 | 0 |

Yosys (`yosys -p "read_slang rtl/dec.sv; synth -top dec"`) maps these to 195 flops with asynchronous reset and 1282 generic logic cells.

## Reset and mode change

READY low clears every register at once, with or without a clock. WORD reads 0 and VALID and SETTLED are low, and WORD stays at 0 after READY rises until the first word. A low pulse of READY in the middle of a stream therefore restarts the word count, and SETTLED waits for three new words.

OSR must be held still while READY is high. If it changes anyway, the first edge that sees the new value clears the filter as a reset would and its code is dropped. The next edge is edge 1 at the new rate, and SETTLED stays low until the third word at that rate. A change of OSR while READY is low has no effect. The reference model behaves the same way.

## Verification

The reference model (python/cadtrilevel/decimator.py) steps the filter once per rising edge with the same 26-bit wrapping, scaling, rounding, saturation, VALID and SETTLED timing, reset and mode change. Its unit tests (tests/test_decimator.py) check:

- the impulse response before scaling, against three boxcars of length R convolved, at R = 32 and 64 and every phase of the window
- a DC gain of exactly ±R³ in every mode
- a random run at R = 256 whose sums wrap 26 bits, against the exact convolution
- full scale +1 and −1 in every mode, reading 2^23 − 1 and −2^23
- rounding at R = 256 and the shifts of the other rates
- VALID, SETTLED, a READY pulse and a mode change on short runs
- the RTL against the model on a short stimulus
- a factor of 2 in the expected words or in the RTL output, which the testbench must report as one failure per non-zero word

The bench (benches/dec_bench.py) writes one line per rising edge with the segment, READY, OSR, code and the expected VALID, SETTLED and WORD, and runs tests/dec_tb.sv in Icarus on it. Inputs change at the falling edge. DP, DN and OSR are driven unknown whenever READY is low. Every segment starts behind four clocks of READY low. The testbench checks every VALID word bit for bit, VALID and SETTLED after every edge, WORD at 0 in reset, that no output moves within a period, that the outputs clear just after READY falls, that no output is unknown, and that every line of the stimulus was read. It ends with `N passed, M failed`, and the bench prints `failures` and `unknown_outputs`.

| segment | R | bitstream | clocks |
|---|---|---|---|
| sine_r32 | 32 | model, −3 dBFS at 1 kHz, seed 1 | 2048 |
| dc_r64_reset | 64 | model, +0.5 FS, seed 2, READY low for 4 clocks from clock 1000 | 3072 |
| sine_r128_to_r256 | 128, then 256 from clock 2600 | model, −1 dBFS at 1 kHz, seed 3 | 4224 |
| dc_r256 | 256 | model, −0.5 FS, seed 4 | 4096 |
| plus_r32 to plus_r256 | each rate | constant +1 | 6R |
| minus_r32 to minus_r256 | each rate | constant −1 | 6R |
| transistor_r32, transistor_r64 | 32, 64 | transistor codes of the sine bench at tt | 322 |

The model bitstreams come from the Verilator loop model with the parameter file of the model tests (tests/cases/model/typical.txt) and its noise on. The transistor codes are committed in tests/fixtures/sine_tt_codes.txt. They are the codes after READY of the sine bench at tt in the clean-clone CI run of commit 59aad88, read from its bits.txt with the benches' own reader (the comment lines of the file give the run and the command). That run is 1.275 ms long, so it holds only a few hundred codes, enough for 8 settled words at R = 32 and 3 at R = 64.

The bench runs from the project root in about a second, with the model binary built (`make model`) and its working folder in SIGNOFF_DIR:

```
SIGNOFF_DIR=build/dec python3 benches/dec_bench.py
PYTHONPATH=python build/venv/bin/python -m pytest -q tests/test_decimator.py
```

## Results

The bench on commit 28b9034 with the files of this note added printed the figures below, and the 21 unit tests passed.

| figure | value | source |
|---|---|---|
| clocks | 19900 | whole stimulus |
| words | 216 | whole stimulus |
| failures | 0 | whole stimulus |
| unknown_outputs | 0 | whole stimulus |
| dc_r64_fs | 0.501004 | mean settled word, model at +0.5 FS (mean code of the run 0.500977) |
| dc_r256_fs | −0.498955 | mean settled word, model at −0.5 FS (mean code of the run −0.499023) |
| transistor_words_r32 | 8 | settled words of the committed transistor codes at R = 32 |
| transistor_amplitude_fs_r32 | 0.70793 | 1 kHz fit to those words, sinc3 gain at 1 kHz (0.9255) divided out |

The input level of that transistor run is 0.70795 FS, so the words recover the tone within 0.00002 FS. The fit has three parameters on eight words over about one period of the tone, so it checks the scaling and sign rather than the converter's accuracy.

## Planted fault

tests/faults/dec_integrator_short.patch sizes the integrator and comb registers at 1 + 3·log2(256) = 25 bits, one bit short. Every sum from −2^24 to 2^24 − 1 still comes out exact, because the wrap hides the missing bit, but the sum of a constant +1 at R = 256 is +2^24 and wraps to −2^24. On a copy of the tree with the patch applied (`patch -p1` from the root), the bench printed `failures = 4` and `unknown_outputs = 0`. The four failures are the settled words of plus_r256, each reading 800000 against 7fffff. Every other segment passed, since no other sum reaches 2^24, so only the full-scale segments catch a register one bit short.

## Words on the model

The model bench decimates model runs with the reference model. At R = 32 it takes a −3 dBFS 1 kHz tone (seed 1, the corner's own offset) and compares the SNDR of the 2048 settled words with that of the same 65536 codes. At R = 128 it takes 64 settled words for DC inputs at 0 and ±0.5 FS. In the clean-clone CI run of commit 37da587:

| figure | tt | ss_cold | ff_hot | project row |
|---|---|---|---|---|
| words' SNDR at R = 32 (dB) | 87.04 | 86.55 | 86.11 | |
| bitstream SNDR less words' SNDR (dB) | 0.150 | 0.721 | 0.188 | 0.5 at most, missed at ss_cold |
| rms noise of the words at R = 128, worst input (uV) | 10.4 | 12.8 | 11.6 | 28 at most |
| mean word less the input at R = 128, largest (% FS) | 0.0036 | 0.0027 | 0.0043 | ±0.5 |

The sinc3 droop at 1 kHz is −0.67 dB at R = 32. The loss at ss_cold is the decimator's and not the seed's alone: over seeds 1 to 16 it reads 0.20 to 0.87 dB there (median 0.52), against medians of 0.14 dB at tt and 0.13 dB at ff_hot. Filtering the codes by the sinc3 at full rate costs about 0.2 dB at ss_cold (seeds 1 to 3), because the droop takes the signal down by more than the noise spread over the band. The rest comes with the decimation. The sinc3 at R = 32 attenuates 7 kHz by only 51 dB, and there the NTF lifts the shaped quantization noise by about 34 dB over its density at 1 kHz, so that noise aliases into the band. ss_cold has the least thermal noise of the three corners, so the aliased share is largest there. The row stays pending (signoff/pending).

