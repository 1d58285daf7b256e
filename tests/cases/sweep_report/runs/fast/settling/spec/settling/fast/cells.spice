* The cells of bench settling
* ota, extracted by the project
* ota
.subckt ota inp inm outp outm vdd vss
.ends
* array, extracted by the project
* array
.subckt array a b vdd vss
.ends
* bias
.subckt bias a vdd vss
.ends
