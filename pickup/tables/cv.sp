C(V) of the MOS capacitor parts, small-signal at each DC bias
* pickup/tables/generate.py fills in the section, temperature, width and length, and runs one corner.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @section
.temp @temperature

* nfet, gate against drain, source and body tied
vnfet gate_nfet 0 dc 0 ac 1
xnfet 0 gate_nfet 0 0 sky130_fd_pr__nfet_01v8_lvt w=@width l=@length

* pfet, gate against drain, source and well tied
vpfet gate_pfet 0 dc 0 ac 1
xpfet 0 gate_pfet 0 0 sky130_fd_pr__pfet_01v8_lvt w=@width l=@length

* varactor, c0 the gate and c1 the n-well; the substrate b takes the well's node
vvaractor gate_varactor 0 dc 0 ac 1
xvaractor gate_varactor 0 0 sky130_fd_pr__cap_var_lvt w=@width l=@length

.control
* -1.2 V to 1.8 V in 0.05 V steps
let index = 0
while index < 61
  let bias = (5*index - 120)/100
  alter vnfet dc = bias
  alter vpfet dc = bias
  alter vvaractor dc = bias
  * two frequencies a decade apart; the generator requires them to agree
  ac dec 1 100k 1meg
  * ngspice counts a source's current into its + node, so a capacitor on it reads -j*omega*C
  let nfet = -imag(i(vnfet))/(2*pi*frequency)
  let pfet = -imag(i(vpfet))/(2*pi*frequency)
  let varactor = -imag(i(vvaractor))/(2*pi*frequency)
  echo cv nfet_01v8_lvt $&bias $&nfet
  echo cv pfet_01v8_lvt $&bias $&pfet
  echo cv cap_var_lvt $&bias $&varactor
  destroy all
  let index = index + 1
end
quit
.endc
.end
