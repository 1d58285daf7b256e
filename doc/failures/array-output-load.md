# Array: output switches too wide

The settling deck gave 0.59 mV at ss_cold (limit 0.4 mV) with 40 um transmission gates between the OTA outputs and C1 and the load capacitors. The OTA saw about 1.5 pF per output instead of the 1.0 pF budget, most of it the junctions of these gates, and the loop crossed over at about 48 MHz. With 20 um gates the same deck gave 0.24 mV at ss_cold; their on-resistance of about 0.9 kohm in series with C1 and the load costs less than the capacitance it saves, and it stays inside the 2 kohm switch row.
