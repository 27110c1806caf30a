* ----------------------------------------------------------------------------
* meas_fails.sp    a measure that never triggers
* ----------------------------------------------------------------------------

v1 a 0 1
r1 a 0 1k

.control
tran 1n 10n
meas tran never when v(a)=2 rise=1
.endc
.end
