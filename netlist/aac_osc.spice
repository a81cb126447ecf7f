* aac_osc top level

.subckt aac_analog T1 T2 CT ISET PD COMP VDD VSS

* analog blocks
Xcore T1 T2 CT VTAIL PDB VDD VSS aac_core
Xdetect T1 T2 CT ISRC ISNK RECT VREF V90 DHOLD VDD VSS aac_detect
Xlpf RECT VDET VSS aac_lpf
Xamp VREF VDET VTAIL PARK IAMP HOLD PDB VDD VSS aac_amp
Xcmp VDET V90 COMPR ICMP PD RUN VDD VSS aac_cmp
Xtank T1 T2 CT ISRC OPEN PD TOK VDD VSS aac_tank
Xbias ISET PD PDB HOLD DHOLD OPEN RUN COMPR COMP TOK CT PARK VTAIL IAMP ICMP ISRC ISNK VDD VSS aac_bias

* wire loads of aac_core
CW_T1 T1 VSS 20f
CW_T2 T2 VSS 20f
CW_CT CT VSS 15f
CW_VTAIL VTAIL VSS 10f

* wire loads of aac_lpf
CW_VDET VDET VSS 8f

* wire loads of aac_amp
CW_VTAIL2 VTAIL VSS 5f

* wire loads of aac_cmp
CW_COMP COMP VSS 3f

* wire loads of aac_tank
CW_TOK TOK VSS 5f

* wire loads of aac_bias
CW_DHOLD DHOLD VSS 5f
CW_OPEN OPEN VSS 5f
CW_PDB PDB VSS 10f
CW_HOLD HOLD VSS 5f
CW_PARK PARK VSS 5f
CW_ISRC ISRC VSS 5f
CW_ISNK ISNK VSS 5f

.ends aac_analog

.subckt aac_osc T1 T2 CT ISET PD CLK READY VDD VSS
Xanalog T1 T2 CT ISET PD COMP VDD VSS aac_analog
Xqual CLK PD COMP READY VDD VSS ready_qual
.ends aac_osc
