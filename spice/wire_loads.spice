* Estimated wire loads of the inter-block nets
* Metal2 at about 0.1 fF/um to the substrate, lengths from the planned floorplan.
* Remove a net's line once the blocks at both of its ends are drawn and extracted.
.subckt ilotra_wire_loads vssa vbp vbpc vbn vcas vlift a b x1 h b5 x2 ccol c6 trim2 trim1 trim0

* Bias lines across the whole floorplan, about 400 um
cwire_vbp vbp vssa 40f
cwire_vbpc vbpc vssa 40f
cwire_vbn vbn vssa 30f
cwire_vcas vcas vssa 30f

* Lift reference, spread over the core, about 600 um
cwire_vlift vlift vssa 60f

* Core nodes fed from bias_sources and vi_input, about 150 um each
cwire_a a vssa 15f
cwire_b b vssa 15f
cwire_x1 x1 vssa 15f
cwire_h h vssa 15f
cwire_b5 b5 vssa 15f
cwire_x2 x2 vssa 15f
cwire_ccol ccol vssa 15f
cwire_c6 c6 vssa 15f

* Trim lines from the register, about 100 um
cwire_trim2 trim2 vssa 10f
cwire_trim1 trim1 vssa 10f
cwire_trim0 trim0 vssa 10f
.ends ilotra_wire_loads
