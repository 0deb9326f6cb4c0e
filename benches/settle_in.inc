* settle_in: the settle bench's input sequence (benches/settle.sp), shared with its schematic
* variant settle_f6.sp. Eight periods, one input each: 0 and -0.5 V warm up, then +0.5 and -0.5 V
* (full-scale residue steps of both signs) and +0.11, +0.14, -0.11, -0.14 V.
* --- input, differential about VCM 0.55 V, steps 1 ns before each period ends (after p2 fall)
.param vi1=0 vi2=-0.5 vi3=0.5 vi4=-0.5 vi5=0.11 vi6=0.14 vi7=-0.11 vi8=-0.14
Vinp vinp_s 0 PWL(0 {0.55+vi1/2}
+ {1*tper-1n} {0.55+vi1/2} {1*tper-0.9n} {0.55+vi2/2}
+ {2*tper-1n} {0.55+vi2/2} {2*tper-0.9n} {0.55+vi3/2}
+ {3*tper-1n} {0.55+vi3/2} {3*tper-0.9n} {0.55+vi4/2}
+ {4*tper-1n} {0.55+vi4/2} {4*tper-0.9n} {0.55+vi5/2}
+ {5*tper-1n} {0.55+vi5/2} {5*tper-0.9n} {0.55+vi6/2}
+ {6*tper-1n} {0.55+vi6/2} {6*tper-0.9n} {0.55+vi7/2}
+ {7*tper-1n} {0.55+vi7/2} {7*tper-0.9n} {0.55+vi8/2})
Rinp vinp_s vinp 50
Vinn vinn_s 0 PWL(0 {0.55-vi1/2}
+ {1*tper-1n} {0.55-vi1/2} {1*tper-0.9n} {0.55-vi2/2}
+ {2*tper-1n} {0.55-vi2/2} {2*tper-0.9n} {0.55-vi3/2}
+ {3*tper-1n} {0.55-vi3/2} {3*tper-0.9n} {0.55-vi4/2}
+ {4*tper-1n} {0.55-vi4/2} {4*tper-0.9n} {0.55-vi5/2}
+ {5*tper-1n} {0.55-vi5/2} {5*tper-0.9n} {0.55-vi6/2}
+ {6*tper-1n} {0.55-vi6/2} {6*tper-0.9n} {0.55-vi7/2}
+ {7*tper-1n} {0.55-vi7/2} {7*tper-0.9n} {0.55-vi8/2})
Rinn vinn_s vinn 50
