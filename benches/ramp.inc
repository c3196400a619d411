* =============================================================================
* ramp.inc   Binary counter through every code, for the long pattern
* =============================================================================

* Binary counter, code k in the slot from first + k slot
vcode0 code_src0 0 pulse(0 {vdd} {first + 1*slot}   {edge} {edge} {1*slot - edge}   {2*slot})
vcode1 code_src1 0 pulse(0 {vdd} {first + 2*slot}   {edge} {edge} {2*slot - edge}   {4*slot})
vcode2 code_src2 0 pulse(0 {vdd} {first + 4*slot}   {edge} {edge} {4*slot - edge}   {8*slot})
vcode3 code_src3 0 pulse(0 {vdd} {first + 8*slot}   {edge} {edge} {8*slot - edge}   {16*slot})
vcode4 code_src4 0 pulse(0 {vdd} {first + 16*slot}  {edge} {edge} {16*slot - edge}  {32*slot})
vcode5 code_src5 0 pulse(0 {vdd} {first + 32*slot}  {edge} {edge} {32*slot - edge}  {64*slot})
vcode6 code_src6 0 pulse(0 {vdd} {first + 64*slot}  {edge} {edge} {64*slot - edge}  {128*slot})
vcode7 code_src7 0 pulse(0 {vdd} {first + 128*slot} {edge} {edge} {128*slot - edge} {256*slot})
