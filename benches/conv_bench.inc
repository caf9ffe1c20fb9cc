* Conv bench fixture
* vdiff and range_level come from the deck
* supply, sensor, VREF and pins
Vsup sup 0 {vdd}
Rsup sup vdd 0.5
Vsp sp 0 {0.9 + vdiff/2}
Vsn sn 0 {0.9 - vdiff/2}
Rsp sp inp 2k
Rsn sn inn 2k
Vvr vr 0 0.8
Rvr vr vref 1k
Vclk clk0 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Rclk clk0 clk 50
Ven en0 0 {vdd}
Ren en0 en 1k
Vrg rg0 0 {range_level}
Rrg rg0 range 1k
* TRIM at the mid code 16
Vtr4 tr40 0 {vdd}
Rtr4 tr40 trim4 1k
Rtr0 0 trim0 1k
Rtr1 0 trim1 1k
Rtr2 0 trim2 1k
Rtr3 0 trim3 1k
XTOP vdd 0 inp inn vref clk en range trim0 trim1 trim2 trim3 trim4
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 valid ovf_top
* output pin loads
C0 count0 0 10f
C1 count1 0 10f
C2 count2 0 10f
C3 count3 0 10f
C4 count4 0 10f
C5 count5 0 10f
C6 count6 0 10f
C7 count7 0 10f
C8 count8 0 10f
C9 count9 0 10f
CV valid 0 10f
