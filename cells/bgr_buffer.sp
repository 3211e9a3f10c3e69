* VREF output buffer in unity gain
.subckt bgr_buffer VDD VSS EN VREF_I VREF IB
xamp VDD VSS EN VREF_I VREF VREF IB bgr_buffer_amp
.ends bgr_buffer
