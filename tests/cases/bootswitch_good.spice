.subckt bootswitch vin vout sample vdd vss
XM1 vout gate vin bottom sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XC1 top bottom cap_cmim w=10e-6 l=10e-6 m=1
+ 
XD1 bottom vdd vss isolbox l=5u w=6u
.ends
