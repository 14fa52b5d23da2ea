* ----------------------------------------------------------------------------
* trim_code.inc    trim pins held at the code trim_code
* ----------------------------------------------------------------------------

* Code 13 unless a corner sets trim_code. A one pulls its pin to vdd and a
* zero to ground through 10 kOhm; the other resistor of each pin is 1 TOhm.
.param trim_code = 13
.param trim_b4 = {floor(trim_code/16)}
.param trim_b3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_b2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_b1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b0 = {trim_code - 2*floor(trim_code/2)}

rt4h   trim4  vdd    {trim_b4 > 0.5 ? 1e4 : 1e12}
rt4l   trim4  0      {trim_b4 > 0.5 ? 1e12 : 1e4}
rt3h   trim3  vdd    {trim_b3 > 0.5 ? 1e4 : 1e12}
rt3l   trim3  0      {trim_b3 > 0.5 ? 1e12 : 1e4}
rt2h   trim2  vdd    {trim_b2 > 0.5 ? 1e4 : 1e12}
rt2l   trim2  0      {trim_b2 > 0.5 ? 1e12 : 1e4}
rt1h   trim1  vdd    {trim_b1 > 0.5 ? 1e4 : 1e12}
rt1l   trim1  0      {trim_b1 > 0.5 ? 1e12 : 1e4}
rt0h   trim0  vdd    {trim_b0 > 0.5 ? 1e4 : 1e12}
rt0l   trim0  0      {trim_b0 > 0.5 ? 1e12 : 1e4}
