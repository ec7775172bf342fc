With the short comparator window, the top-level runs at tt still set a code latch a few ns after a clean decision, once right after the reset was released, so the first integration took a code of -1 and x1 jumped by 0.48 V. At the reset edge the high StrongARM output dipped to 1.1 V while the cross-coupled device shared its charge with the discharged drain node, and the three inverters after it turned the dip into a set pulse just as the reset input went away. The StrongARM now runs on a copy of clk two gates late and the SR latch inputs are gated by clk itself, so the latch stops listening before the reset starts, and the same 100 us run at tt gives no code change outside the decision edge.
