* ikabin converter core: front end, two dac halves, logic boundary cells

.subckt ikabin_core vinp vinn vref clk rst_n clk_logic rst_logic_n sample compclk
+ swpb10 swpb9 swpb8 swpb7 swpb6 swpb5 swpb4 swpb3 swpb2 swpb1 swpb0
+ swnb10 swnb9 swnb8 swnb7 swnb6 swnb5 swnb4 swnb3 swnb2 swnb1 swnb0
+ compp compn vdda vddd vss

* clock and reset into the logic
xbuf_clk clk_logic clk vddd vss sg13g2_buf_2
xbuf_rst rst_logic_n rst_n vddd vss sg13g2_buf_1

* logic to front end
xbuf_sample sample_a sample vddd vss sg13g2_buf_2
xbuf_compclk compclk_a compclk vddd vss sg13g2_buf_2

xfrontend vinp vinn topp topn sample_a compclk_a outp outn vdda vss frontend

* decision latch
* the comparator resets on the edge that registers its decision, so the nor pair
* holds the decision until the next evaluation and the register has no race to win
xlatch_p compp outn compn vddd vss sg13g2_nor2_1
xlatch_n compn outp compp vddd vss sg13g2_nor2_1

* switch words to the drivers, active low from the logic
xinv_p10 swpa10 swpb10 vddd vss sg13g2_inv_1
xinv_p9 swpa9 swpb9 vddd vss sg13g2_inv_1
xinv_p8 swpa8 swpb8 vddd vss sg13g2_inv_1
xinv_p7 swpa7 swpb7 vddd vss sg13g2_inv_1
xinv_p6 swpa6 swpb6 vddd vss sg13g2_inv_1
xinv_p5 swpa5 swpb5 vddd vss sg13g2_inv_1
xinv_p4 swpa4 swpb4 vddd vss sg13g2_inv_1
xinv_p3 swpa3 swpb3 vddd vss sg13g2_inv_1
xinv_p2 swpa2 swpb2 vddd vss sg13g2_inv_1
xinv_p1 swpa1 swpb1 vddd vss sg13g2_inv_1
xinv_p0 swpa0 swpb0 vddd vss sg13g2_inv_1
xinv_n10 swna10 swnb10 vddd vss sg13g2_inv_1
xinv_n9 swna9 swnb9 vddd vss sg13g2_inv_1
xinv_n8 swna8 swnb8 vddd vss sg13g2_inv_1
xinv_n7 swna7 swnb7 vddd vss sg13g2_inv_1
xinv_n6 swna6 swnb6 vddd vss sg13g2_inv_1
xinv_n5 swna5 swnb5 vddd vss sg13g2_inv_1
xinv_n4 swna4 swnb4 vddd vss sg13g2_inv_1
xinv_n3 swna3 swnb3 vddd vss sg13g2_inv_1
xinv_n2 swna2 swnb2 vddd vss sg13g2_inv_1
xinv_n1 swna1 swnb1 vddd vss sg13g2_inv_1
xinv_n0 swna0 swnb0 vddd vss sg13g2_inv_1

* dac halves
xdriver_p swpa10 swpa9 swpa8 swpa7 swpa6 swpa5 swpa4 swpa3 swpa2 swpa1 swpa0
+ botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vref vss dacdriver
xdac_p topp botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 cdac
xdriver_n swna10 swna9 swna8 swna7 swna6 swna5 swna4 swna3 swna2 swna1 swna0
+ botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref vss dacdriver
xdac_n topn botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 cdac

* reference decoupling, 20 pF as four devices under the MIM.g area limit
xcdec1 vref vss cap_cmim w=57.7u l=57.7u m=1
xcdec2 vref vss cap_cmim w=57.7u l=57.7u m=1
xcdec3 vref vss cap_cmim w=57.7u l=57.7u m=1
xcdec4 vref vss cap_cmim w=57.7u l=57.7u m=1

* estimated wire loads
* basis: each dac half about 60 x 60 um beside a 40 um front end, routes at about 0.1 fF/um,
* and each bottom plate's own area to substrate at about 0.07 fF a unit
xwire_topp topp vss cparasitic c=10f
xwire_topn topn vss cparasitic c=10f
xwire_sample sample_a vss cparasitic c=12f
xwire_compclk compclk_a vss cparasitic c=8f
xwire_outp outp vss cparasitic c=3f
xwire_outn outn vss cparasitic c=3f
xwire_bp10 botp10 vss cparasitic c=40f
xwire_bp9 botp9 vss cparasitic c=24f
xwire_bp8 botp8 vss cparasitic c=15f
xwire_bp7 botp7 vss cparasitic c=10f
xwire_bp6 botp6 vss cparasitic c=8f
xwire_bn10 botn10 vss cparasitic c=40f
xwire_bn9 botn9 vss cparasitic c=24f
xwire_bn8 botn8 vss cparasitic c=15f
xwire_bn7 botn7 vss cparasitic c=10f
xwire_bn6 botn6 vss cparasitic c=8f
.ends ikabin_core
