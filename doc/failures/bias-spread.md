# Bias current spread and mirror errors

With the constant-gm core in moderate inversion, the core current ranged from 6 to 15 uA over the corners, and the NMOS mirrors that fed the PMOS bias diodes added up to 35% more because their drain voltages differed (scratch deck build/dev/amp/ota2.sp). The OTA's tail then outran its sinks and the common-mode device ran out of range, so the outputs sat at a rail at tt and ff_hot. We made the core's PMOS diode the vbp node itself, derived vbn from a PMOS on vbp (so the sinks follow the tail at every corner), and moved the core deeper into weak inversion. A start-up detector that was too weak (kick at 0.48 V at ss_cold) had been injecting current into the core and hid part of the spread, so it was widened to the core's own length.
