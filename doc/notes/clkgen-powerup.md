The first wake bench at ss_cold showed 53 uA from REFP before ENABLE rose, with ph1 high from power-up and a full ph2 after the first CLK edge while run was low. The two retiming flops that enable the phases have no reset, took their state from the operating point, and only learnt run at the next CLK edges. run now also gates both enables directly, so no phase starts while it is low, and the wake bench prints the REFP peak before ENABLE as its own row.
