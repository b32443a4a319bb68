* settings that match the sign-off runs, for plain ngspice runs from the project root
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
