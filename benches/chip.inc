* elbalun_pa on the evaluation board
.include spice/elbalun_pa.sp
.include spice/leaves.inc
.include board/board.sp

xdut VDD VSS CSN TRAP INP INN OUTP OUTN IREF EN TRIM2 TRIM1 TRIM0 LP elbalun_pa
xboard rfin rfout vbat vct 0 INP INN OUTP OUTN VDD VSS CSN TRAP board
