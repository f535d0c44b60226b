* load of the RC step deck, twice the capacitance
C1 b 0 2p
