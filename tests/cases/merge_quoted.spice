* two parallel devices as Hdl21 writes them, quoted and over several lines
.SUBCKT cell
+ in out vdd vss 

xn1
+ out in vss vss 
+ sky130_fd_pr__nfet_g5v0d10v5
+ w='0.42' l='0.5' m='1' 

xn2
+ vss in out vss 
+ sky130_fd_pr__nfet_g5v0d10v5
+ w='0.42' l='0.5' m='2' 

.ENDS
