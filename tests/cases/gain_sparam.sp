one-way gain block, known S-parameters for iguma.measure sparam
* ----------------------------------------------------------------------------------------------
* gain_sparam.sp: unilateral block of known S-parameters
* ----------------------------------------------------------------------------------------------
* wrs2p needs Rbase
.csparam Rbase=50

* ---- ports -----------------------------------------------------------------------------------
V1 in  0 dc 0 ac 1 portnum 1 z0 50   $ port 1, 50 ohm
V2 out 0 dc 0 ac 1 portnum 2 z0 50   $ port 2, 50 ohm

* ---- block -----------------------------------------------------------------------------------
* S21: V(in) is 2/3 of the 1 V EMF, E1 makes -10 V(in), R2 into 50 ohm passes 1/4 of it, so
* V(out) = -5/3 and S21 = 2 V(out) / EMF = -10/3
R1 in  0 100                         $ S11 = (100-50)/(100+50) = 1/3
E1 x   0 in 0 -10                    $ ideal inverting gain of 10; S12 = 0
R2 x   out 150                       $ S22 = (150-50)/(150+50) = 1/2

* ---- analysis --------------------------------------------------------------------------------
.control
* 21 points 50 MHz apart over 5-6 GHz: 15 of them in the band, 5.5 GHz among them
sp lin 21 5e9 6e9 0
wrs2p sparam.s2p
.endc
.end
