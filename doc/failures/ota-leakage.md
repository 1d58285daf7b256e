# Operating point of the open loop in the stability bench

With vcmc set through 1 Gohm from a fixed bench level, gate leakage of the common-mode devices moved vcmc by up to 0.3 V, and repeated operating points near the common-mode balance jumped between a high and a low solution, so a bisection on the bench level ended 0.27 V from vcm. The bench now drives the 1 Gohm path from the output common-mode error with a gain of 100 (the steady state of the switched-capacitor loop), and a gain of 0.01 on the differential output holds the summing nodes, which removes both offsets. The stability run at tt then had its output common mode within 2 mV of vcm in both CMFB states.
