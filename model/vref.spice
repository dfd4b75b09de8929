*------------------------------------------------------------------------------
* vref.spice - the Verilog-A model as the macro's subcircuit
*------------------------------------------------------------------------------
* A drop-in for cells/vref.spice: the same subcircuit name, ports and
* ammeters, so a deck or scripts/trim.tcl runs on it unchanged.
* model    model/vref.va, compiled by `openvaf model/vref.va -o vref.osdi`
*          and loaded by `pre_osdi vref.osdi` in the deck's .control block
* card     `.model vref_va murex_vref` (the defaults: the typical fit), or the
*          card benches/model.tcl writes for its corner (vref_model.spice in
*          its run folder)
* ammeters vcore the model's supply current; vsu and vsp in series carry its
*          start-up current, zero once started
.subckt vref VDD VSS VREF TP t0 t1 t2 t3 t4 en1 en2 en3 en4 en5
vcore VDD  vddm 0
vsu   su   sum  0
vsp   sum  VSS  0
nvr   vddm VSS VREF TP t0 t1 t2 t3 t4 en1 en2 en3 en4 en5 su vref_va
.ends
