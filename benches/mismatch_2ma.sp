mismatch_2ma
* =============================================================================
* mismatch_2ma.sp   Segment currents of one sample, 2 mA range
* =============================================================================

.param range_sel = 0

.include mismatch.inc

.end
