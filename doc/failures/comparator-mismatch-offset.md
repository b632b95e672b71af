# Comparator offset in mismatch samples

In two of three mismatch samples at typical the flash decided the first step 30 mV and 60 mV on the wrong side of the +0.1 V threshold (converter bench), and the threshold bench found seven and eight of the eight thresholds more than 32 mV from ideal, beyond its search bracket. The nominal thresholds are within 1.75 mV at typical and 5.25 mV at slow_cold, so the offset comes from mismatch, far above the 5 mV sigma budget.

Cause, from the circuit and not yet confirmed by a separate simulation: the latch's input pair has its sources on vss and only degenerates the cross-coupled pair, so the input-referred offset is that of the small cross-coupled devices (1 um by 0.5 um) divided by a low gain.

Fix: not done yet. The latch needs gain ahead of the regeneration, either a StrongARM with a tail device and a kickback-free input stage, or larger cross-coupled devices with the input pair in series. The rows inl_typical_mismatch and comparator_threshold_mismatch stay on the pending list until then.
