* Tacvel sequencer through d_cosim

* link the compiled sequencer into the run folder
* ngspice lowercases every path on a .model line, so the model names a file in the run folder
* and the link carries the real path from $ROOT. The link must exist before the first tran.
.control
shell ln -sf "$ROOT/build/sequencer.vvp" sequencer.vvp
.endc

* include the kit's standard cells
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* convert the bench nodes to logic
* Both thresholds sit at mid-supply. A band between them emits x, and Icarus counts 0 to x
* and x to 1 as two rising edges of clk.
Asequencer_in [clk rst_n wake] [sequencer_clk sequencer_rst_n sequencer_wake] sequencer_adc
.model sequencer_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* run the sequencer in Icarus
Asequencer [sequencer_clk sequencer_rst_n sequencer_wake]
+ [sequencer_en_bias sequencer_en_sh sequencer_en_hpf sequencer_hpf_rst sequencer_hpf_fast sequencer_en_lpf sequencer_ready]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]

* convert the outputs back to vddd levels
Asequencer_out [sequencer_en_bias sequencer_en_sh sequencer_en_hpf sequencer_hpf_rst sequencer_hpf_fast sequencer_en_lpf sequencer_ready]
+ [sequencer_dac_en_bias sequencer_dac_en_sh sequencer_dac_en_hpf sequencer_dac_hpf_rst sequencer_dac_hpf_fast sequencer_dac_en_lpf sequencer_dac_ready]
+ sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vddd} t_rise=10n t_fall=10n

* drive each control line through a kit buffer
Xsequencer_buffer_en_bias en_bias sequencer_dac_en_bias vddd vssd sg13g2_buf_1
Xsequencer_buffer_en_sh en_sh sequencer_dac_en_sh vddd vssd sg13g2_buf_1
Xsequencer_buffer_en_hpf en_hpf sequencer_dac_en_hpf vddd vssd sg13g2_buf_1
Xsequencer_buffer_hpf_rst hpf_rst sequencer_dac_hpf_rst vddd vssd sg13g2_buf_1
Xsequencer_buffer_hpf_fast hpf_fast sequencer_dac_hpf_fast vddd vssd sg13g2_buf_1
Xsequencer_buffer_en_lpf en_lpf sequencer_dac_en_lpf vddd vssd sg13g2_buf_1
Xsequencer_buffer_ready ready sequencer_dac_ready vddd vssd sg13g2_buf_1

* load the ready line, which no block reads, with its wire
Cwire_ready ready vssd 20f
