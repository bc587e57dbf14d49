Gate heads under the Metal1 area rule
=====================================

With ``viagate 0`` every gate contact of a generated MOS leaves a 0.26 um by 0.16 um Metal1
head, under the kit's least Metal1 area (M1.d), and the first km_gm layout had 32 such
errors. Both cells now strap the gate heads of each segment with one Metal1 line at each end,
which also joins the fingers' gates in metal and not only through poly.
