* jamrect matching network
.subckt mn ant rfin vss

* board
* Model only the board parasitic at the antenna. The shunt part is left unfitted, because
* the rectifier's own capacitance already sets the match for both configurations.
Cshunt ant vss 0.1p
Lcoil ant coil 68n
Rcoil coil bond 10.6       ; Q of 35 at 868 MHz

* package
Lbond bond wire 1n
Rbond wire rfin 0.1
Rpad rfin pad 2
Cpad pad vss 100f
.ends mn
