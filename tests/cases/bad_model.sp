* ----------------------------------------------------------------------------
* bad_model.sp    a device whose model does not exist
* ----------------------------------------------------------------------------

v1 a 0 1
x1 a 0 0 0 nokit_nmos w=1u l=1u

.control
op
print v(a)
.endc
.end
