.subckt mintrip_analog VHV VDD VSS OUT EN DRV REL KEEP RUN ARM REFON STROBE BYP
+ D5 D4 D3 D2 D1 D0 COMP HV_OK GUARD POR_N VDDS

* ALWAYS ON
XPWR VDD VSS EN DRV IG VDDS POR_N PD_N GUARD mintrip_pwr
XBIAS VDD VHV VSS PD_N NB NBC VR IL IG HV_OK mintrip_bias

* LEVEL SHIFTERS
XLSA VHV VSS DRV GP mintrip_lshift
XLSB VHV VSS REFON GR mintrip_lshift
XLSC VHV VSS BYP GB mintrip_lshift

* DRIVE AND SENSE
XOUT VHV SN GP GB REL OUT VSS VDD mintrip_out
XSENSE VHV SN INT VR NB NBC KEEP VSS SN mintrip_sense
XREF VHV SN GR ARM VSS VDD mintrip_ref

* DECISION
XINTEG INT RUN VSS VDD mintrip_integ
XDAC VDD VSS IL PD_N D0 D1 D2 D3 D4 D5 VTH mintrip_dac
XCOMP VDD VSS INT VTH STROBE COMP mintrip_comp
.ends mintrip_analog
