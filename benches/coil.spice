* =============================================================================
* coil.spice    Outside tank coil, centre-tapped, Q of 10
* =============================================================================
* Each half is 0.75 nH, so the differential inductance is 1.5 nH. The series
* resistance of each half sets Q = 10 at 3.285 GHz and 27 C, and follows the
* TopMetal2 temperature coefficient from 27 C.

.subckt coil LC_P LC_N CT
.param lhalf = 0.75n
.param rhalf = {2*3.14159265*3.285e9*lhalf/10}

Lp  LC_P  p_mid  {lhalf}
Rp  p_mid CT     coil_metal r={rhalf}
Ln  LC_N  n_mid  {lhalf}
Rn  n_mid CT     coil_metal r={rhalf}

.model coil_metal r (tc1=3.8e-3 tnom=27)
.ends coil
