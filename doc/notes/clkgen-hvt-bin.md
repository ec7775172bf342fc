After the PMOS devices were changed to hvt, the clkgen bench at ss_cold stopped in BSIM4 parameter checking. The hvt model bin for 0.42/0.5 um has a negative Dsub and Pclm at the ss corner. The flop keepers now use a 1 um length, which checks cleanly at every corner.
