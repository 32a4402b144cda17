import sys, os; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rnet_sch import Sch
kp = float('4u'[:-1]) / 4   # pmos mirror widths scale with L
def rlen(r, w):               # kit rppd: 70e-6/w + 260*l/(w+6n), model reads 0.3% low
    return (r * 1.003 - 70e-6 / w) * (w + 6e-9) / 260.0
def um(x): return f'{x*1e6:.3f}e-6'
RN = float('2.6e6')  # narrow path, parallel to the wide one
RON = float('1100')  # wide switch at tt, counted in Ri
s = Sch()
ports = [('iopin','outp'),('iopin','outn'),('iopin','pp'),('iopin','pn'),('ipin','dc_wide'),('ipin','dc_rst')] + \
        [('ipin', f'g{k}') for k in range(10, -1, -1)] + [('ipin','vcm'),('iopin','ib'),('ipin','en'),('iopin','vdd'),('iopin','vss')]
for i, (k, n) in enumerate(ports):
    s.pin(k, -600, i*40, n)
s.text(-600, -80, 'junction areas from w, l, ng (kit); rppd body to vss')
# bias row
y = 0
s.text(0, y-80, 'bias from ib, off when en = 0')
s.nmos(0, y, 'MB0', 'ib', 'ib', 'vss', 'vss', '4u', '2u', 2, c='ib diode, 10 uA')
s.nmos(300, y, 'MB0X', 'ib', 'enb', 'vss', 'vss', '0.5u', '0.13u', 1, c='pulls bias to vss')
s.pmos(600, y, 'MEI1', 'enb', 'en', 'vdd', 'vdd', '1u', '0.13u', 1, c='en inverter')
s.nmos(600, y+100, 'MEI0', 'enb', 'en', 'vss', 'vss', '0.5u', '0.13u', 1)
s.nmos(900, y, 'MB1', 'pb', 'ib', 'vss', 'vss', '1u', '2u', 1, c='2.5 uA to pmos diode')
s.pmos(1200, y, 'MB2', 'pb', 'pb', 'vdd', 'vdd', '%gu' % (2.5*kp), '4u', 1, c='pmos diode, 1 uA/um at L=4u')
s.pmos(1500, y, 'MB2X', 'pb', 'en', 'vdd', 'vdd', '0.5u', '0.13u', 1, c='pulls pb to vdd')
# integrator ota
y = 400
s.text(0, y-80, 'integrator ota: nmos input, fixed pmos loads, cmfb on the tail')
s.pmos(300, y-250, 'MLP', 'yp', 'pb', 'vdd', 'vdd', '%gu' % (6*kp), '4u', 2, c='6 uA load')
s.pmos(600, y-250, 'MLN', 'yn', 'pb', 'vdd', 'vdd', '%gu' % (6*kp), '4u', 2)
s.nmos(300, y-100, 'M1PT', 'yp', 'ap', 'qp', 'vss', '24u', '1u', 4, c='self-cascode top: gain, no bias')
s.nmos(600, y-100, 'M1NT', 'yn', 'an', 'qn', 'vss', '24u', '1u', 4)
s.nmos(300, y, 'M1P', 'qp', 'ap', 'tl', 'vss', '6u', '2u', 2, c='weak inversion: headroom at vcm')
s.nmos(600, y, 'M1N', 'qn', 'an', 'tl', 'vss', '6u', '2u', 2)
s.nmos(0, y+200, 'MT1', 'tl', 'ib', 'vss', 'vss', '4u', '2u', 2, c='fixed tail 10 uA')
s.nmos(300, y+200, 'MT2', 'tl', 'cmn', 'vss', 'vss', '2u', '2u', 1, c='cmfb tail 2 uA')
s.cmim(900, y, 'CIP', 'ap', 'yp', '81e-6', '81e-6', c='ci about 10 pF')
s.cmim(1100, y, 'CIN', 'an', 'yn', '81e-6', '81e-6')
s.text(1400, y-280, 'cmfb: gm_dc source midpoint sm held at sref')
s.pmos(1400, y-200, 'MCT', 'tc', 'pb', 'vdd', 'vdd', '%gu' % (2*kp), '4u', 1, c='cmfb pair tail 2 uA')
s.pmos(1400, y, 'MCA', 'vss', 'sm', 'tc', 'vdd', '8u', '1u', 2, c='gates near vss: pmos pair')
s.pmos(1700, y, 'MCB', 'cmn', 'sref', 'tc', 'vdd', '8u', '1u', 2)
s.nmos(1700, y+200, 'MCD', 'cmn', 'cmn', 'vss', 'vss', '1u', '2u', 1, c='cmfb diode, 1 uA')
s.nmos(2000, y+200, 'MCX', 'cmn', 'enb', 'vss', 'vss', '0.5u', '0.13u', 1, c='pulls cmn to vss')
s.pmos(2300, y-200, 'MDX', 'dt', 'enb', 'vdd', 'vdd', '1u', '0.13u', 1, c='divider off when en = 0')
ND = int('4')
dn = ['dt'] + [f'd{i}' for i in range(ND - 2, 0, -1)] + ['sref', 'vss']
for i in range(ND):
    s.rppd(2600 + i*200, y, f'RS{i}', dn[i], dn[i+1], 'vss', '0.5e-6', um(rlen(600e3 / ND, 0.5e-6)), c=f'sref = vdd/{ND}: room above and below the gm_dc sources' if i == 0 else None)
# reset
y = 800
s.text(0, y-80, 'reset across ci: dc_rst = 1 or en = 0')
s.pmos(0, y, 'MR1', 'rx', 'dc_rst', 'vdd', 'vdd', '1u', '0.13u', 1, c='nor2')
s.pmos(0, y+100, 'MR2', 'rstb', 'enb', 'rx', 'vdd', '1u', '0.13u', 1)
s.nmos(300, y, 'MR3', 'rstb', 'dc_rst', 'vss', 'vss', '0.5u', '0.13u', 1)
s.nmos(300, y+100, 'MR4', 'rstb', 'enb', 'vss', 'vss', '0.5u', '0.13u', 1)
s.pmos(600, y, 'MR5', 'rst', 'rstb', 'vdd', 'vdd', '1u', '0.13u', 1)
s.nmos(600, y+100, 'MR6', 'rst', 'rstb', 'vss', 'vss', '0.5u', '0.13u', 1)
for j, (a, yy) in enumerate((('ap', 'yp'), ('an', 'yn'))):
    x = 900 + j*600
    s.nmos(x, y, f'MRN{j}', a, 'rst', yy, 'vss', '1u', '1u', 1, c='L=1u: low leakage across ci' if j == 0 else None)
    s.pmos(x, y+100, f'MRP{j}', a, 'rstb', yy, 'vdd', '1u', '0.5u', 1)
# gm_dc
y = 1500
s.text(0, y-80, 'gm_dc, 80 uS, split tails, no dc across rdeg')
s.pmos(0, y-300, 'MSP', 'hp', 'pb', 'vdd', 'vdd', '%gu' % (float('19.33')*kp), '4u', 4, c='20 uA source')
s.pmos(300, y-300, 'MSN', 'hn', 'pb', 'vdd', 'vdd', '%gu' % (float('19.33')*kp), '4u', 4)
s.pmos(0, y-200, 'MSPC', 'pp', 'pcas', 'hp', 'vdd', '80u', '4u', int('8'), c='L=4u cascode: rout at pp')
s.pmos(300, y-200, 'MSNC', 'pn', 'pcas', 'hn', 'vdd', '80u', '4u', int('8'))
s.nmos(0, y, 'MGPC', 'pp', 'ncas', 'gp', 'vss', '133u', '4u', int('8'), c='L=4u cascode: rout at pp, 0.2 pF')
s.nmos(300, y, 'MGNC', 'pn', 'ncas', 'gn', 'vss', '133u', '4u', int('8'))
s.nmos(0, y+100, 'MGP', 'gp', 'yp', 'sp', 'vss', '33u', '4u', 2, c='gate yp: outp up, more into pp; L=4u for ro')
s.nmos(300, y+100, 'MGN', 'gn', 'yn', 'sn', 'vss', '33u', '4u', 2)
s.pmos(1100, y-300, 'MPC', 'pcas', 'pcas', 'vdd', 'vdd', '0.5u', '4u', 1, c='cascode bias diode, 4x density')
s.nmos(1100, y-100, 'MB3', 'pcas', 'ib', 'vss', 'vss', '0.8u', '2u', 1, c='2 uA')
s.pmos(1400, y-300, 'MPCX', 'pcas', 'en', 'vdd', 'vdd', '0.5u', '0.13u', 1, c='pulls pcas to vdd')
s.pmos(1100, y+100, 'MNCF', 'ncas', 'pb', 'vdd', 'vdd', '%gu' % (2*kp), '4u', 1, c='2 uA')
s.nmos(1100, y+300, 'MNCD', 'ncas', 'ncas', 'xn', 'vss', '%gu' % (float('133u'[:-1])*2/19), '4u', 1, c='cascode replica, same density')
s.rppd(1400, y+300, 'RNC', 'xn', 'sm', 'vss', '0.5e-6', um(rlen(float('75e3'), 0.5e-6)), c='vds of MGP = 0.15 V over sm')
s.nmos(1700, y+300, 'MNCX', 'ncas', 'enb', 'vss', 'vss', '0.5u', '0.13u', 1, c='pulls ncas to vss')
s.rppd(600, y+100, 'RDA', 'sp', 'sm', 'vss', '1e-6', um(rlen(float('15.8e3')/2, 1e-6)), c='rdeg sets gm, midpoint cm')
s.rppd(800, y+100, 'RDB', 'sm', 'sn', 'vss', '1e-6', um(rlen(float('15.8e3')/2, 1e-6)))
s.nmos(0, y+300, 'MTP', 'sp', 'ib', 'vss', 'vss', '8u', '2u', 4, c='20 uA tail')
s.nmos(300, y+300, 'MTN', 'sn', 'ib', 'vss', 'vss', '8u', '2u', 4)
# narrow path
y = 2100
s.text(0, y-80, 'narrow path: rppd/mim prefilter, subthreshold mos resistors')
for j, (o, f, a, side) in enumerate((('outp', 'fp', 'ap', 'p'), ('outn', 'fn', 'an', 'n'))):
    yy = y + j*300
    s.rppd(0, yy, f'RF{side}', o, f, 'vss', '0.5e-6', um(rlen(200e3, 0.5e-6)), c='200k prefilter' if j == 0 else None)
    nodes = [f] + [f'm{i}{side}' for i in range(1, 4)] + [a]
    for i in range(4):
        s.nmos(300 + i*300, yy, f'MM{side}{i}', nodes[i], 'vgm', nodes[i+1], 'vss', '1u', '2u', 1,
               c='0.6M each at tt, weak inversion' if (i == 0 and j == 0) else None)
s.cmim(1500, y+100, 'CF', 'fp', 'fn', '44e-6', '44e-6', c='2.9 pF differential: 150 kHz')
s.pmos(1800, y, 'MIR', 'vgm', 'pb', 'vdd', 'vdd', '%gu' % (0.3*kp), '4u', 1, c='replica feed 0.3 uA')
s.nmos(1800, y+200, 'MREP', 'vgm', 'vgm', 'vcm', 'vss', '3.74u', '2u', 1, c='replica diode at vcm: r = k*ut/i')
s.nmos(2100, y+200, 'MIRN', 'vcm', 'ib', 'vss', 'vss', '0.24u', '4u', 1, c='takes the feed back out of vcm')
s.nmos(2100, y, 'MREPX', 'vgm', 'enb', 'vss', 'vss', '0.5u', '0.13u', 1, c='off: mos resistors open')
# wide path
rw = [13e3 * 10**(k/10) for k in range(11)]
ecal = [7954, 8795, 9585, 10340, 11060, 11798, 12591, 13481, 14502, 15671, 16992]   # measured excess at tt: ota 1/gm, switch, finite gbw
rt = [1/(1/r - 1/RN) - RON - e for r, e in zip(rw, ecal)]
y = 2900
s.text(0, y-80, 'wide path: tapped string, Ri_wide(k) = 13k*10^(k/10) incl. switch')
for j, (o, t, a, side) in enumerate((('outp', 'wp', 'ap', 'p'), ('outn', 'wn', 'an', 'n'))):
    for k in range(11):
        prev = o if k == 0 else f'{t}{k-1}'
        r = rt[0] if k == 0 else rt[k] - rt[k-1]
        s.rppd(k*200, y + j*200, f'RW{side}{k}', prev, f'{t}{k}', 'vss', '1e-6', um(rlen(r, 1e-6)), c=(f'{r/1e3:.1f}k') if j == 0 else None)
y = 3400
for k in range(11):
    x = k*400
    s.pmos(x, y, f'MWA{k}', f'swb{k}', f'g{k}', 'vdd', 'vdd', '0.5u', '0.13u', 1, c='nand2, inv' if k == 0 else None)
    s.pmos(x, y+100, f'MWB{k}', f'swb{k}', 'dc_wide', 'vdd', 'vdd', '0.5u', '0.13u', 1)
    s.nmos(x, y+200, f'MWC{k}', f'swb{k}', f'g{k}', f'nx{k}', 'vss', '0.5u', '0.13u', 1)
    s.nmos(x, y+300, f'MWD{k}', f'nx{k}', 'dc_wide', 'vss', 'vss', '0.5u', '0.13u', 1)
    s.pmos(x, y+400, f'MWE{k}', f'sw{k}', f'swb{k}', 'vdd', 'vdd', '1u', '0.13u', 1)
    s.nmos(x, y+500, f'MWF{k}', f'sw{k}', f'swb{k}', 'vss', 'vss', '0.5u', '0.13u', 1)
    for j, (t, a) in enumerate((('wp', 'ap'), ('wn', 'an'))):
        s.nmos(x, y+700+j*200, f'MWN{j}{k}', a, f'sw{k}', f'{t}{k}', 'vss', '4u', '0.5u', 2, c='ron 4k at ss_cold, counted in ri' if (k == 0 and j == 0) else None)
        s.pmos(x, y+800+j*200, f'MWP{j}{k}', a, f'swb{k}', f'{t}{k}', 'vdd', '4u', '0.15u', 2)
s.write(sys.argv[1])
