# Phase generator: close delay at ss_cold

With RC stages (rppd and cap_cmim into an inv_1) for the shared timing, the gap held at 1.19 ns at ff_hot but grew to 2.72 ns at ss_cold, and the first closing came 4.57 ns after the clock edge there, against 3.13 ns for the earlier per-control delay chains. The RC node itself moved by only 1.5 times between those corners, but the receiving inverter at 1.08 V and -40 C adds 0.3 ns to every stage, so each stage doubled. A scratch comparison (build/dev/pg/rc) showed that a pair of narrow inverters at L = 1.4 um changes by only 10% from ff_hot to ss_cold, because their low threshold lets the higher mobility in the cold offset the slow process. Both timing stages are now such pairs (L = 0.55 um for the bottom-plate opening, 1.45 um for the closing), and with wider hold pass gates and stronger closing edges in the control gates, benches/phases.sp gave the first closing at 2.83 ns and the last at 3.32 ns at ss_cold, and a 1.10 ns gap at ff_hot.
