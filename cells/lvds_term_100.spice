.subckt lvds_term_100 P N CT BIAS VDD VSS
XR1 P CT VSS rppd w=5.5u l=0.79u
XR2 CT N VSS rppd w=5.5u l=0.79u
.ends lvds_term_100
