* dac_coupling known answer: per-unit coupling of top to bit 5..0 = 0.30 0.35 0.40 0.45 0.50 0.55 fF
* (bit 5 split in two elements, one in reverse order; bit 2 with a suffix); a VSS dummy and a terminating unit
.subckt adc_core top VSS
X1 VSS VSS cap_cmim l=1.8u w=1.8u
X2 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X3 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X4 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X5 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X6 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X7 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X8 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X9 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X10 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X11 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X12 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X13 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X14 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X15 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X16 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X17 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X18 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X19 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X20 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X21 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X22 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X23 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X24 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X25 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X26 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X27 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X28 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X29 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X30 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X31 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X32 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X33 top xdac_bp5 cap_cmim l=1.8u w=1.8u
X34 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X35 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X36 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X37 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X38 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X39 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X40 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X41 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X42 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X43 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X44 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X45 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X46 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X47 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X48 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X49 top xdac_bp4 cap_cmim l=1.8u w=1.8u
X50 top xdac_bp3 cap_cmim l=1.8u w=1.8u
X51 top xdac_bp3 cap_cmim l=1.8u w=1.8u
X52 top xdac_bp3 cap_cmim l=1.8u w=1.8u
X53 top xdac_bp3 cap_cmim l=1.8u w=1.8u
X54 top xdac_bp3 cap_cmim l=1.8u w=1.8u
X55 top xdac_bp3 cap_cmim l=1.8u w=1.8u
X56 top xdac_bp3 cap_cmim l=1.8u w=1.8u
X57 top xdac_bp3 cap_cmim l=1.8u w=1.8u
X58 top xdac_bp2 cap_cmim l=1.8u w=1.8u
X59 top xdac_bp2 cap_cmim l=1.8u w=1.8u
X60 top xdac_bp2 cap_cmim l=1.8u w=1.8u
X61 top xdac_bp2 cap_cmim l=1.8u w=1.8u
X62 top xdac_bp1 cap_cmim l=1.8u w=1.8u
X63 top xdac_bp1 cap_cmim l=1.8u w=1.8u
X64 top xdac_bp0 cap_cmim l=1.8u w=1.8u
X65 top xdac_bpd cap_cmim l=1.8u w=1.8u
X66 xdac_bp5 xdac_en VSS VSS sg13_hv_nmos w=2u l=0.45u
Cw1 top xdac_bp5 6.0e-15
Cw2 xdac_bp5 top 3.6e-15
Cw3 top xdac_bp4 5.6e-15
Cw4 top xdac_bp3 3.2e-15
Cw5 top xdac_bp2 1.8f
Cw6 top xdac_bp1 1.0e-15
Cw7 top xdac_bp0 0.55e-15
Cw8 top xdac_bpd 0.5e-15
Cw9 VSS top 15e-15
Cw10 xdac_bp4 xdac_bp3 2e-15
.ends adc_core
