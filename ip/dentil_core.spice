.subckt dentil_core VDD VSS VGP VCP GMI
xscm VSS VGP GMI GWI GSB VCS dentil_scm
xmirror VDD VSS VGP VCP GMI GWI GSB VCS dentil_mirror
.ends dentil_core
