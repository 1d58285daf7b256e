# Array: wide single fingers conduct too little

The first switches run gave a refp switch (PMOS, W = 40 um, L = 0.3 um, one finger) of 9.6 kohm at ss_cold, worse than the 1.3 kohm of the 20 um version. A scratch sweep at tt showed the same device at 2.98 kohm at 0.7 V, against 0.41 kohm for 40 um in four fingers, and a 20 um single finger below what its width promises. The kit's PSP model is not scaled for single fingers that wide. Every array device now has fingers of 10 um at most (`ng = W/10u`), and the switches bench gives 0.44 kohm for the reference switches at ss_cold.
