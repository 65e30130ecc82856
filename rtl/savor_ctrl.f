+timescale+1ns/1ps
rtl/savor_ctrl.sv
