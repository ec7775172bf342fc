In the clocked ota1 transient at ss_cold the output common mode fell 48 mV when reset was released and took several clocks to recover. The control sinks (5.5/20) loaded cmc with 1.25 pF, so Cc passed only a quarter of the output step to cmc and the outputs had to move four times as far as cmc needed. The control sinks are now 3.2/10 and Cr is half of Cc, and the same run moves by 14 mV and stays within 10 mV of its final value.
