magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ppolyres >>
rect 0 -5000 200 -3000
rect 400 -5000 600 -3000
rect 800 -5000 1000 -3000
rect 1200 -5000 1400 -3000
<< end >>
