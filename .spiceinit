* ngspice start-up for decks run by hand (from the root, or with SPICE_USERINIT_DIR set to it)
set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
setcs sourcepath = ( $sourcepath . )
