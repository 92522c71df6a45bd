* jamrect matching network
.subckt mn ant rfin vss

* board
Cshunt ant vss 0.3p
Lcoil ant coil 52n
Rcoil coil bond 8.1        ; Q of 35 at 868 MHz

* package
Lbond bond wire 1n
Rbond wire rfin 0.1
Rpad rfin pad 2
Cpad pad vss 100f
.ends mn
