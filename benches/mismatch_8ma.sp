mismatch_8ma
* =============================================================================
* mismatch_8ma.sp   Segment currents of one sample, 8 mA range
* =============================================================================

.param range_sel = 1

.include mismatch.inc

.end
