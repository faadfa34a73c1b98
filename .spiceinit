* read by our own ngspice runs through SPICE_USERINIT_DIR, the same settings that signoff writes
set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
