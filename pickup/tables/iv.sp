Drain current of one transistor against gate, drain and body voltage
* pickup/tables/generate_iv.py fills in the section, temperature, device and sign, and runs one corner.
* The sign is 1 for an nfet and -1 for a pfet, so every swept voltage is a magnitude from the source.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @section
.temp @temperature
* ngspice's default gmin of 1 pS across each junction would swamp the off-state currents
.option gmin=1e-16

vgate gate 0 dc 0 ac 0
vdrain drain 0 dc 0 ac 0
vbody body 0 dc 0
* junction areas and perimeters of one finger with a contacted diffusion 0.29 um long, as xschem's symbols write them
xdevice drain gate 0 body sky130_fd_pr__@model w=@width l=@length
+ ad='@width*0.29' as='@width*0.29' pd='2*(@width+0.29)' ps='2*(@width+0.29)'

.control
foreach body_value @bodies
  let vsb = $body_value
  let body_volts = -@sign * vsb
  alter vbody dc = body_volts
  foreach drain_value @drains
    let vds = $drain_value
    let drain_volts = @sign * vds
    alter vdrain dc = drain_volts
    dc vgate @gate_from @gate_to @gate_step
    * the drain source's current runs into its + node, so current out of the drain reads negative
    let current = -@sign * i(vdrain)
    echo iv $&vsb $&vds $&current
    destroy all
  end
end

* capacitance at 1 MHz of the gate, on and off, and of the drain while off, the rest held at the source
alter vbody dc = 0
alter vdrain dc = 0
alter @@vgate[acmag] = 1
alter vgate dc = @sign * @gate_on
ac lin 1 1meg 1meg
let farads = -imag(i(vgate))/(2*pi*frequency)
echo capacitance gate_on $&farads
destroy all
alter vgate dc = 0
ac lin 1 1meg 1meg
let farads = -imag(i(vgate))/(2*pi*frequency)
echo capacitance gate_off $&farads
destroy all
alter @@vgate[acmag] = 0
alter @@vdrain[acmag] = 1
alter vdrain dc = @sign * @drain_off
ac lin 1 1meg 1meg
let farads = -imag(i(vdrain))/(2*pi*frequency)
echo capacitance drain $&farads
destroy all
quit
.endc
.end
