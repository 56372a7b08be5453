rnm/params.sv
rnm/bias.sv
rnm/pulser.sv
rnm/sspd.sv
rnm/sscp.sv
rnm/lpf.sv
rnm/dco.sv
rnm/div16.sv
rnm/outbuf_duty.sv
rnm/vioclk_rnm.sv
