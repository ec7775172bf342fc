At ff_hot with the inputs at 1.15 V common mode, the comp bench returned the wrong sign for every input from 1 to 4 mV, with or without the source capacitance. The lvt pair at 8/0.3 um discharged both internal nodes before the cross-coupled devices could act, which inverted the decision. The pair is now 4/0.6 um with the same area, and the bench gives the right sign at 0.65, 0.9 and 1.15 V common mode in every corner, with 3.7 ns at ss_cold and 0.65 V.
