.subckt dentil VDD VSS EN STBY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SINK0 SINK1 SINK2 SINK3 SINK4 SINK5 SINK6 SINK7
xcore VDD VSS VGP VCP GMI dentil_core
xstartup VDD VSS EN GMI VGP VCP VGN VCN STU dentil_startup
xtrim VDD VSS VGP VCP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VGN VCN dentil_trim
xbank VDD VSS VGN VCN STBY SINK0 SINK1 SINK2 SINK3 SINK4 SINK5 SINK6 SINK7 dentil_bank
.ends dentil
