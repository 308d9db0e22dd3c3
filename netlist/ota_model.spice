* The OTA as its compiled Verilog-A model, with the ports of the transistor
* OTA, so that a deck includes this file in place of the OTA's netlist.
.subckt ota INP INN OUTP OUTN SENSE_P SENSE_N VCM IBN IBP ADAPT_OFF VDD VSS
nmodel INP INN OUTP OUTN SENSE_P SENSE_N VCM IBN IBP ADAPT_OFF VDD VSS ota_model
.ends ota
