* Code pins d0..d7 (d0 the LSB) held at the levels of the parameter code, 0..255.
vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 d6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vd7 d7 0 {vdd*(floor(code/128)-2*floor(code/256))}
