# Loop crossover of the first OTA sizing

The first stability run at tt gave a differential crossover of 30 MHz, a time constant of 5.3 ns against the 3.0 ns allowed at ss_cold. The array's output switches and the CMFB load the outputs with about 1.5 pF rather than the 1.0 pF of the budget, and the OTA's gm was 0.95 mS. Every OTA device was doubled at the same finger width and current density, which keeps the bias, the saturation voltages and the headroom, and the crossover rose to 51 MHz (79.5 degrees) at tt and 48 MHz (84 degrees) at ss_cold on benches/stability.sp. The OTA then takes about 0.5 mA at tt, above the 0.27 mA of the plan.
