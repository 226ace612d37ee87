.subckt bootswitch vin vout sample vdd vss
XM1 vout gate vin bottom sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XR1 top bottom rppd w=1u l=2u
.ends
