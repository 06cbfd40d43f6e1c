* --------------------------------------------------------------------------------------------
* cdta.sp: CDU and OTA, one cell for all three
* --------------------------------------------------------------------------------------------
.include cdu.sp
.include ota.sp
.subckt cdta p n z xa xb xc xe xf tail vz vcm vbn vbnc vbp vbpc vdd vss
xcdu p n z vcm vbn vbnc vbp vbpc vdd vss cdu
xota z vz tail xa xb xc xe xf vcm vbn vbnc vbp vbpc vdd vss ota
.ends cdta
