* a deck ngspice rejects: the instance names a model that does not exist
V1 a 0 1
M1 a a 0 0 no_such_model w=1u l=1u
.control
op
echo JOULESCALE_DECK_DONE
quit
.endc
.end
