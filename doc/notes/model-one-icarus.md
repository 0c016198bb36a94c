# Loop model: one Icarus simulation per ngspice run

- The first deck had two d_cosim instances on Icarus, one for the controller and one for the divider and switch-box stand-in. The second printed "This VVP simulation has already run and can not be reused" and never ran.
- Cause: ngspice's Icarus interface holds one simulation per process.
- Fix: model/model_top.sv joins the controller wrapper (model/ctrl_cosim.sv, with the vectors of the interface) and the stand-ins into one module, so one d_cosim instance carries all the digital side.
