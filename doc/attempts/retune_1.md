# Temperature retune on transistors, attempt 1: the generated table

The table generated from the model (`make retune`, corrections -2, -1, -1, -1, 0 x 7, -1,
-1, -1, -1, -2 for codes 0 to 15) was run on transistors at -40 and 125 C and at 1.4 and
1.98 V at every corner (trim bench on the extracted core, CI run of 2026-12-25). Eleven
points lay between -0.26% and +0.84%, and ff at 125 C and 1.4 V read +1.08% with the
retuned code 59, over the 1% row.
