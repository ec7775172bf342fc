The first ota1 bench at ss_cold put the IBIAS pin at 5.4 V, and a 20/0.5 replacement still left it at 2.9 V. The series switch was a standard NMOS with its source at vbn, so it had only 0.8 V of gate drive against a body-shifted threshold near that value. The switch is now a 40/2 lvt device, and the same run gives 0.84 V at the pin, while the power-down transient at ff_hot gives 0.52 nA through it.
