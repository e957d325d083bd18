# Deliberate test fault: phase 3 of ed_mix has no clock, so reg3 takes an unclocked phase
/^create_clock -name pc3 /d
