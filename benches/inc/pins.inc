* bench-driven digital pins: PD starts at pd_start and falls at t_pd, RST starts at rst_start
* and falls at t_rst,
* CODE is the parameter code
* every pin is driven through 100 Ohm with 1 ns edges

VPDS pd_s 0 pwl(0 {vdd*pd_start} {t_pd} {vdd*pd_start} {t_pd+1n} 0)
RPD pd_s pd 100
VRSTS rst_s 0 pwl(0 {vdd*rst_start} {t_rst} {vdd*rst_start} {t_rst+1n} 0)
RRST rst_s rst 100
* one calibration step when cal = 1: replica discharge, one 20 ns charge, strobe
VCALRS cal_rst_s 0 pwl(0 {vdd*cal} 20n {vdd*cal} 21n 0)
RCALR cal_rst_s cal_rst 100
VCALGS cal_go_s 0 pwl(0 0 20n 0 21n {vdd*cal} 40n {vdd*cal} 41n 0)
RCALG cal_go_s cal_go 100
VSTRS cal_strobe_s 0 pwl(0 0 40n 0 41n {vdd*cal} 60n {vdd*cal} 61n 0)
RSTR cal_strobe_s cal_strobe 100

VC0S code0_s 0 {vdd*(floor(code/1)%2)}
RC0 code0_s code0 100
VC1S code1_s 0 {vdd*(floor(code/2)%2)}
RC1 code1_s code1 100
VC2S code2_s 0 {vdd*(floor(code/4)%2)}
RC2 code2_s code2 100
VC3S code3_s 0 {vdd*(floor(code/8)%2)}
RC3 code3_s code3 100
VC4S code4_s 0 {vdd*(floor(code/16)%2)}
RC4 code4_s code4 100
