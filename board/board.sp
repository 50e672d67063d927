* evaluation board of elbalun_pa: baluns, bond wires and supply, never part of the IP

* bond wire, 1.0 nH per mm, series resistance for Q 20 at 2.45 GHz
.subckt bondwire a b len=1
lw a m {1n*len}
rw m b {2*3.14159265*2.45e9*1n*len/20}
.ends bondwire

* VSS down-bonds to the grounded die pad, all of them together, Q 20 at 2.45 GHz;
* the pin table allows 0.05 to 0.1 nH, and the common mode is judged at both ends
.param vss_bond=0.1n
.subckt bond_vss vss gnd
lw vss m {vss_bond}
rw m gnd {2*3.14159265*2.45e9*vss_bond/20}
.ends bond_vss

* CSN and TRAP wires are bonded apart but still couple
.subckt bond_csn_trap csn trap gnd kct=0.2
lcsn csn mc 1n
rcsn mc gnd 0.7697
ltrap trap mt 1n
rtrap mt gnd 0.7697
kct lcsn ltrap {kct}
.ends bond_csn_trap

* input balun: a 6 nH primary and two 12 nH secondary halves, all coupled at kb,
* about 1:2.5 open-circuit, secondary centre tap grounded
* Q 15 at 2.45 GHz on every winding
.subckt board_balun rfin inp inn gnd lp=6n ls=24n kb=0.9
lpri rfin mp {lp}
rpri mp gnd {2*3.14159265*2.45e9*lp/15}
lsa inp msa {ls/2}
rsa msa gnd {2*3.14159265*2.45e9*ls/2/15}
lsb gnd msb {ls/2}
rsb msb inn {2*3.14159265*2.45e9*ls/2/15}
k1 lpri lsa {kb}
k2 lpri lsb {kb}
k3 lsa lsb {kb}
.ends board_balun

* output transformer, primary centre tap on the supply
* each primary half is lp/2 = 3.25 nH, coupled at kx to the other half and to the secondary:
* 12.35 nH end to end, about 2.1:1 open-circuit and about 88 + j114 ohm between the drains
* into 50 ohm, whose reactance tunes out the drawn output stage's drain capacitance, snubbers included
.subckt board_xfmr outp outn ct rfout gnd lp=6.5n ls=3.25n kx=0.9
lpa outp mpa {lp/2}
rpa mpa ct {2*3.14159265*2.45e9*lp/2/15}
lpb ct mpb {lp/2}
rpb mpb outn {2*3.14159265*2.45e9*lp/2/15}
lsec rfout ms {ls}
rsec ms gnd {2*3.14159265*2.45e9*ls/15}
k1 lpa lpb {kx}
k2 lpa lsec {kx}
k3 lpb lsec {kx}
.ends board_xfmr

* supply: 100 nF with its mounting inductance, two VDD bond wires in parallel
.subckt board_supply vbat vdd gnd
lfeed vbat vb 5n
rfeed vb vp 0.05
cbulk vp mc 100n
lbulk mc mr 0.5n
rbulk mr gnd 0.1
xw1 vp vdd bondwire len=1
xw2 vp vdd bondwire len=1
.ends board_supply

* whole board around the chip pins
.subckt board rfin rfout vbat vct gnd INP INN OUTP OUTN VDD VSS CSN TRAP
xbalun rfin inpb innb gnd board_balun
xwinp inpb INP bondwire len=1
xwinn innb INN bondwire len=1
xwoutp OUTP outpb bondwire len=1
xwoutn OUTN outnb bondwire len=1
xxfmr outpb outnb vct rfout gnd board_xfmr
xsupply vbat VDD gnd board_supply
xground CSN TRAP gnd bond_csn_trap
xvss VSS gnd bond_vss
.ends board
