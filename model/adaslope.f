// ADASLOPE_HOME is the IP's root, and one +define+ADASLOPE_SS (or _FF, _SLOW_COLD, _FAST_HOT,
// _PASSIVES_HIGH, _PASSIVES_LOW) given ahead of this file chooses the parameters, tt without one
+incdir+${ADASLOPE_HOME}/model
${ADASLOPE_HOME}/model/adaslope_params.sv
${ADASLOPE_HOME}/model/pfd.sv
${ADASLOPE_HOME}/model/chargepump.sv
${ADASLOPE_HOME}/model/loopfilter.sv
${ADASLOPE_HOME}/model/oscillator.sv
${ADASLOPE_HOME}/model/clkbuf.sv
${ADASLOPE_HOME}/model/div2.sv
${ADASLOPE_HOME}/model/divm.sv
${ADASLOPE_HOME}/model/adaslope_core_model.sv
${ADASLOPE_HOME}/rtl/adaslope_tables.sv
${ADASLOPE_HOME}/rtl/adaslope_reset_sync.sv
${ADASLOPE_HOME}/rtl/adaslope_fb_counter.sv
${ADASLOPE_HOME}/rtl/adaslope_count_sync.sv
${ADASLOPE_HOME}/rtl/adaslope_window.sv
${ADASLOPE_HOME}/rtl/adaslope_sequencer.sv
${ADASLOPE_HOME}/rtl/adaslope_regs.sv
${ADASLOPE_HOME}/rtl/adaslope_ctrl.sv
${ADASLOPE_HOME}/model/adaslope.sv
