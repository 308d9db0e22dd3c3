.subckt ota INP INN OUTP OUTN VCM IBN IBP ADAPT_OFF VDD VSS
xcore INP INN OUTP OUTN IBN IBP cmfb_control boost cascode_p VDD VSS ota_core
xadaptive INP INN boost IBN ADAPT_OFF VDD VSS adaptive_bias
xcmfb OUTP OUTN VCM cmfb_control boost cascode_p IBN ADAPT_OFF VDD VSS cmfb

* estimated wire loads
CwOUTP OUTP VSS 10f
CwOUTN OUTN VSS 10f
Cwcontrol cmfb_control VDD 5f
Cwboost boost VSS 5f
.ends ota
