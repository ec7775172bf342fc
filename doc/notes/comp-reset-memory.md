With a 100 ns clock in the comp bench, the second decision at 1.15 V common mode repeated the first at ss_cold for inputs of 1 and 2 mV. The comparator needs some hundreds of ns of reset at that common mode to forget the last decision, far less than the 1.9 us it gets in the modulator. The bench now leaves 1.95 us between decisions, as the clock generator does.
