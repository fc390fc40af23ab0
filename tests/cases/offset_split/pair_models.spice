* Plain BSIM4 nfet under the kit's name, sizes in um as in the kit
.model nmos_plain nmos level=54 version=4.5
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 mult=1
Msky130_fd_pr__nfet_01v8 d g s b nmos_plain w={w*1e-6} l={l*1e-6}
.ends
