* cap_array, a small extraction with known couplings
.subckt cap_array P N BS BR TP0 TN0 VREFN VSS
X0 P xp sky130_fd_pr__cap_mim_m3_1 l=3 w=3.09
X1 N xn sky130_fd_pr__cap_mim_m3_1 l=3 w=3.09
X2 xp TP0 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X3 xn TN0 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
C0 xp VSS 1.5e-15
C1 VSS xp 0.5f
C2 xp P 1.25e-15
C3 N xp 0.2e-15
C4 xp xn 0.05e-15
C5 xp VREFN 4.4e-15
C6 xn VSS 3e-15
C7 xn N 1.75e-15
C8 P xn 0.1e-15
C9 xn VREFN 4.5fF
C10 BS BR 0.28e-15
C11 BR BS 0.02e-15
C12 TP0 xp 1.2e-15
.ends cap_array
