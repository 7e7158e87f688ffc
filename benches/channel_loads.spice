* -----------------------------------------------------------------------------
* channel_loads.spice   bench reference, loads and static logic levels
* -----------------------------------------------------------------------------

* 0.35 V reference through its source impedance, the outside converter's
* 2 pF on out, and the logic input that reads cmp
.subckt channel_loads vdd vss out vref cmp
Vref   vref_source vss dc 0.35
Rref   vref_source vref 1k
Cout   out vss 2p
xread  cmp_read cmp vdd vss sg13g2_buf_1
.ends channel_loads

* code, done and clkc held at logic levels through 1 kohm
.subckt logic_levels vdd vss c5 c4 c3 c2 c1 c0 done clkc code=0 half=0
V5     s5    vss dc {vdd * (floor(code / 32) - 2 * floor(code / 64))}
V4     s4    vss dc {vdd * (floor(code / 16) - 2 * floor(code / 32))}
V3     s3    vss dc {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
V2     s2    vss dc {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
V1     s1    vss dc {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
V0     s0    vss dc {vdd * (code - 2 * floor(code / 2))}
Vdone  sdone vss dc {vdd * half}
Vclk   sclk  vss dc 0
R5     s5    c5    1k
R4     s4    c4    1k
R3     s3    c3    1k
R2     s2    c2    1k
R1     s1    c1    1k
R0     s0    c0    1k
Rdone  sdone done  1k
Rclk   sclk  clkc  1k
.ends logic_levels
