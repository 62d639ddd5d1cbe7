# Block flow: ORFS platform and timing of cfgreg8
