The clkgen bench gave a non-overlap gap of 6.95 ns at ff_hot against the 10 ns required, with 40 fF on each node of the gap delay. Those capacitors are now 100 fF, and the bench gives 12.05 ns at ff_hot, 15.35 ns at tt and 24.15 ns at ss_cold.
