* cmim4: four 250 fF MIM units (1 pF)

* Unit: 12.86 um square, 1.5 fF/um^2 x 165.4 um^2 + 0.04 fF/um x 51.4 um = 250 fF. Each unit is its
* own instance so that each draws its own mismatch (1%/sqrt(area) = 0.08% a unit).
.subckt cmim4 plus minus
xc1 plus minus cap_cmim w=12.86u l=12.86u
xc2 plus minus cap_cmim w=12.86u l=12.86u
xc3 plus minus cap_cmim w=12.86u l=12.86u
xc4 plus minus cap_cmim w=12.86u l=12.86u
.ends cmim4
