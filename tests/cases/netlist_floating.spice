* two devices, one floating body node and one floating dummy strip
.subckt core vdd vss in out
X0 out in vss vss sg13_lv_nmos w=1u l=0.13u
X1 in out vss rppd l=40u w=0.5u
C0 out vss 2.5f
C1 in out 0.5f
C2 body/a_1# out 0.25f
C3 body/a_1# vss 1.5f
C4 a_2# a_3# 2p
.ends
