* TOP LEVEL WITH IPTAT LEFT OPEN
.subckt housekeeping_bias avdd avss pd tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest
bsink0 isnk0 avss i = 1u
bsink1 isnk1 avss i = 1u
bsink2 isnk2 avss i = 1u
bsink3 isnk3 avss i = 1u
bsource0 avdd isrc0 i = 1u
bsource1 avdd isrc1 i = 1u
rtest atest avss 1meg
.ends housekeeping_bias
