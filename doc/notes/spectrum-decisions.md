# Decisions in the tt spectrum record

After the CLK edge was moved (note Lost clock period), the four tt records of 2048 clocks still read 88.03 dB against 90.22 dB for the model at the same tone phases, with its noise off and no mismatch. That is inside the model's spread over 16 groups of four records (85.20 to 91.03 dB), and to split the difference by mechanism one record was run again with short steps through every comparator decision.

benches/spectrum_decisions.sp is the spectrum deck with one more source, a PWL with a breakpoint every 0.08 ns from 0.5 ns before each CLK fall to 16 ns after it, the same steps as the comp bench takes through its decisions. Both records are tt with the tone at 0°, on the circuits and decks of commit 45ceafc (integ1 extracted, the routed sequencer).

| record | SNDR (dB) | model at the same phase (dB) | codes against the comparator input's sign | largest such input (mV) | CPU (s) |
|---|---|---|---|---|---|
| ordinary steps | 90.20 | 92.72 | 40 | 9.89 | 5807 |
| short steps through every decision | 92.45 | 92.72 | 43 | 4.52 | 15452 |

With the short steps the record agrees with the model within 0.27 dB, where the ordinary record is 2.52 dB below it. The two records give the same first 139 codes and then part, as two runs of the loop do after one changed decision, and 212 of the 2048 codes differ. The number of codes against the input's sign hardly moves, but the largest input decided the wrong way halves. That input is the summing nodes' difference 0.5 ns before the comparator clock rises, not the comparator's own input at its decision; kickback and the arrays' settling may account for a few mV of it, which was not checked.

On this record the whole difference goes with the time step through the decisions, so we take it as numerical: with the ordinary steps the StrongARM's latch decides some inputs of a few mV with the wrong sign, as the comparator offset bench found with step limits of 0.08 and 0.1 ns. Nothing is carried into the model and no circuit is changed for it. Only this record was rerun. Most of the four-record gap sits in the record at 270°, 84.65 dB against 92.68 dB for the model, with the excess in the two bins below the band edge (875 and 1000 Hz, -89.8 and -90.5 dBc against -111.8 and -95.4 dBc); it has not been rerun with the short steps, so its share is not split. A record of 2048 clocks holds seven noise bins in band, and 16 single model records at tt with the tone at 0° span 82.64 to 93.18 dB.

The spectrum target keeps the ordinary steps, since the short ones cost 2.7 times the CPU (about 4.3 CPU hours a record). Its tt figure may therefore read low, by 2.25 dB on this record.
