BSIM4 model with a negative oxide thickness
.model nbad nmos level=54 version=4.8 toxe=-3n
v1 d 0 dc 1
m1 d d 0 0 nbad w=1u l=1u
.control
op
print i(v1)
quit
.endc
.end
