* gilbert_mixer stand-in: ideal multiplier with a cubic term, IIP3 1 V peak at the pins
* IF = (k1 v + k3 v^3) x v(lop,lon)/(2 v_lo) with v = v(rf), so the
* voltage conversion gain is k1/2 (6.02 dB) and the pin IIP3 amplitude is
* sqrt(4 k1/(3 |k3|)) = 1 V (+10 dBm at 50 ohm). v_lo is the locked 0.3 V.
.subckt gilbert_mixer VDD VSS RF LOP LON IFP IFN IFO
.param k1=4 k3={-16/3} v_lo_ref=0.3 v_cm=0.9
Bmix mix VSS V=({k1}*v(rf)+{k3}*v(rf)**3)*v(lop,lon)/(2*{v_lo_ref})
Bifp IFP VSS V={v_cm}+0.5*v(mix,VSS)
Bifn IFN VSS V={v_cm}-0.5*v(mix,VSS)
Rvdd VDD VSS 1k
Rrf RF VSS 1meg
Rifo IFO VSS 1meg
.ends
