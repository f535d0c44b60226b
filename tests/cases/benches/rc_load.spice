* load of the RC step deck
C1 b 0 1p
