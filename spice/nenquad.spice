* nenquad top level, written by hand

.include spice/core.spice
.include rtl/testmode_cosim.spice

.subckt nenquad VDD VSS IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VOUT1 VOUT2 VOUT3 CKOUT
+ TM_CLK TM_RSTN TM_LOAD TM_SDI TM_SDO TM_FLAG TM_DONE

* bias, power-on and mid-supply
xbias VDD VSS IBIAS ib_ota1 ib_ota2 ib_ota3 ib_ota4 ib_buf1 ib_buf2 ib_buf3 ib_vcm ib_pk
+ iamp ib_ea ib_comp ib_por bias
xpor VDD VSS ib_por por por
xvcm VDD VSS ib_vcm vcm vcm_buf

* trim
xdec VDD VSS TRIM0 TRIM1 TRIM2 TRIM3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15  trim_dec

* oscillator
xcore VDD VSS vcm rst ib_ota1 ib_ota2 ib_ota3 ib_ota4 ctrl
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 
+ v1 v2 v3 core

* amplitude loop
xpk VDD VSS ib_pk iamp v1 v3 vcm vpk vrep cenf cmf peakdet
xea VDD VSS ib_ea vcm rst vpk vrep ctrl cmf cenf erramp

* outputs
xbuf1 VDD VSS ib_buf1 v1 VOUT1 outbuf
xbuf2 VDD VSS ib_buf2 v2 VOUT2 outbuf
xbuf3 VDD VSS ib_buf3 v3 VOUT3 outbuf
xcomp VDD VSS ib_comp v1 vcm CKOUT comp

* restart: por again for the core and erramp when CKOUT stops for about a millisecond
xrestart VDD VSS ib_por por CKOUT v1 rst restart

* test mode
xtm VDD VSS TM_CLK TM_RSTN CKOUT TM_LOAD TM_SDI TM_SDO TM_FLAG TM_DONE testmode_cosim
.ends nenquad
