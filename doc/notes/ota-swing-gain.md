# OTA gain over the output swing

The ota1 and ota2 testbenches read the DC gain with both outputs held at VCM, but in the loop the outputs swing, and x1p reached 1.099 V at +0.5 FS at ss_cold. Both testbenches now also read the gain with DC currents at the virtual grounds that push each output 0.25 V from VCM, one way and then the other, and print the smallest of the three gains as gain_swing_db. The feedback network, the loads and the CMFB servo are those of the gain at VCM, so the CPU time is almost unchanged (1.3 to 1.6 s for ota1, 0.4 to 0.5 s for ota2).

| corner | ota1 at VCM (dB) | ota1 over the swing (dB) | ota2 at VCM (dB) | ota2 over the swing (dB) |
|---|---|---|---|---|
| tt | 74.06 | 72.84 | 73.80 | 71.96 |
| ss_cold | 73.40 | 71.90 | 73.33 | 71.07 |
| ff_hot | 71.34 | 69.49 | 70.91 | 68.50 |

Runs are `signoff sim signoff/cadtrilevel.toml ota1 --corner C` with integ1 extracted, and the same for ota2 on its schematic. Every point reached 0.4997 to 0.4999 V differential. The loss is symmetric in the sign of the swing and grows quickly beyond it: the block characterisation for the loop model reads ota1 at 70.3 dB and ota2 at 69.0 dB with 0.6 V differential at ss_cold, and 72.4 and 71.7 dB with 0.45 V. Every figure keeps more than 2 dB over the 66 dB of the ota1 gain row, so nothing was changed in either OTA.
