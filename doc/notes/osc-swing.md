# Oscillator ring swing

A ring of pseudo-NMOS stages with 0.15/50 um headers and 1/1 um NMOS inputs swung only 0.5 V, and the output buffer never toggled. A weaker NMOS and a small capacitor on each stage node gave a near full swing.
