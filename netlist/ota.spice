.subckt ota INP INN OUTP OUTN SENSE_P SENSE_N VCM IBN IBP ADAPT_OFF VDD VSS
xcore INP INN OUTP OUTN IBN IBP cmfb_control boost cascode_p ADAPT_OFF VDD VSS ota_core
xadaptive INP INN boost IBN ADAPT_OFF VDD VSS adaptive_bias
xcmfb SENSE_P SENSE_N VCM cmfb_control cascode_p IBN VDD VSS cmfb
.ends ota
