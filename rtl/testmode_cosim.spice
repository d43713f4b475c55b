* Test-mode logic co-simulated in Icarus through d_cosim

.subckt testmode_cosim vdd vss clk rst_n osc load sdi sdo flag done

* inputs
* One threshold at mid-supply, never a band: a sample inside the band would give X, and
* 0 to X to 1 is two rising edges in Verilog.
abridge_in [clk rst_n osc load sdi] [dclk drst_n dosc dload dsdi] tm_adc
.model tm_adc adc_bridge in_low={vdd/2} in_high={vdd/2}

* logic, ports in the module's order
* Bridge delays stay at their 1 ns default, because clk and osc both see the same one.
acosim [dclk drst_n dosc dload dsdi] [dsdo dflag ddone] tm_logic
.model tm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/testmode.vvp"]

* outputs, swinging to the supply parameter
abridge_out [dsdo dflag ddone] [sdo_int flag_int done_int] tm_dac
.model tm_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
rsdo sdo_int sdo 100
rflag flag_int flag 100
rdone done_int done 100

.ends testmode_cosim
