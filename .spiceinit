* ngspice start-up for decks run by hand from the project's root: the sign-off's mode
set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
setcs sourcepath = ( $sourcepath . )
