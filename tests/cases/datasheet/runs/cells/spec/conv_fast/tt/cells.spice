* The cells of bench conv_fast
* ota, extracted by the project
* ota
.subckt ota A B
.ends
* cmfb, extracted by Magic
.subckt cmfb A B
.ends
* pairsw
.subckt pairsw A B
.ends
