* lahqo cdta: current differencing transconductance amplifier = cdu + ota.
* iz = ip - in leaves z into the external capacitor; the ota senses v(z) against vz and gives
* xa, xb +1x, xc -1x, xe +2x, xf -2x of Gm (v(z) - vz), "+" leaving the pin when v(z) > vz.
* tail is the ota's common source: the external cascoded sink (dac or ampl) pulls I_T out of it.
* One cell for all three CDTAs, so alpha, beta and excess phase match.
.include cdu.sp
.include ota.sp
.subckt cdta p n z xa xb xc xe xf tail vz vcm vbn vbnc vbp vbpc vdd vss
xcdu p n z vcm vbn vbnc vbp vbpc vdd vss cdu
xota z vz tail xa xb xc xe xf vcm vbn vbnc vbp vbpc vdd vss ota
.ends cdta
