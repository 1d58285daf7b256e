# CMFB still converging at the settling edge

The settling deck gave 0.59 mV at tt and 3.07 mV at ff_hot, with the ff_hot residue 14 mV low and drooping through the long phase. The output common mode at the phase-2 edge was 0.47 V at tt and 0.30 to 0.41 V at ff_hot instead of 0.55 V, so outm sat near 0.2 V at full scale and the NMOS cascode lost its gain. The bench powers up from zero, the start-up transient left the sense capacitors about 0.5 V off, and each refresh moved vcmc by only about 10 mV because 2 pF of common-mode device gate hung on vcmc against 50 fF refresh capacitors. We halved the common-mode devices (40 um) and moved their share of the branch current to the fixed sources on vbp (300 um), doubled the refresh capacitors to 100 fF, and resized the vbcm replica (12 um) for the new split. build/dev/settle/probe.sp then showed the output common mode at 0.54 V (tt) and 0.50 V (ff_hot) at 30 ns, and the settling error fell to 0.36, 0.06 and 0.96 mV at tt, ss_cold and ff_hot.
