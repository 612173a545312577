one-way gain block, known S-parameters for iguma.measure sparam
* S-parameters of a unilateral block in the Touchstone form that ngspice's wrs2p writes, to check
* that the columns are read in their places.  Port 1 sees R1 = 100 ohm: S11 = (100-50)/(100+50) = 1/3.
* Port 2 sees R2 = 150 ohm: S22 = (150-50)/(150+50) = 1/2.  With port 1 driven, V(in) = 2/3 of the
* 1 V incident wave's EMF, E1 gives -10 V(in), R2 into 50 ohm passes 1/4 of it:
* V(out) = -5/3, S21 = 2 V(out) / EMF = -10/3.  Nothing runs backwards: S12 = 0.
.csparam Rbase=50

V1 in  0 dc 0 ac 1 portnum 1 z0 50   $ port 1, 50 ohm
V2 out 0 dc 0 ac 1 portnum 2 z0 50   $ port 2, 50 ohm
R1 in  0 100                         $ input resistance
E1 x   0 in 0 -10                    $ ideal inverting gain of 10
R2 x   out 150                       $ output resistance

.control
* 21 points 50 MHz apart over 5-6 GHz: 15 of them in the band, 5.5 GHz among them
sp lin 21 5e9 6e9 0
wrs2p sparam.s2p
.endc
.end
