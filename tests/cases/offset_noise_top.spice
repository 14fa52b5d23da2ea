* ----------------------------------------------------------------------------
* offset_noise_top.spice    top level using the two small cells
* ----------------------------------------------------------------------------

.subckt railbuffer vdd vss inp out
xs    vdd vss top                 string_cell
xa    vdd vss inp mid top         pair_cell
xb    vdd vss mid out top         pair_cell
.ends railbuffer
