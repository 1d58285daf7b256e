* The cells of bench noise
* ota
.subckt ota inp inm outp outm vdd vss
.ends
* bias
.subckt bias a vdd vss
.ends
