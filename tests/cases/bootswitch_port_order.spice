.subckt bootswitch vout vin sample vdd vss
XM1 vout gate vin bottom sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends
