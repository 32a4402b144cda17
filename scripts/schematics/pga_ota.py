import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_sch import write
N, P, R = 'nmos', 'pmos', 'rppd'
def row(y, items, x0=0, dx=300):
    return [(k, n, x0 + i * dx, y, a, nets, note) for i, (k, n, a, nets, note) in enumerate(items)]
sw = dict(w='1u', l='0.13u')
devs = []
devs += row(-500, [
    (P, 'MIP', dict(w='1u', l='0.13u'), dict(d='enb', g='en', s='vdd', b='vdd'), 'en inverter'),
    (N, 'MIN', dict(w='0.5u', l='0.13u'), dict(d='enb', g='en', s='vss', b='vss'), None),
    (N, 'MS1', sw, dict(d='ib', g='enb', s='vss', b='vss'), 'off: bias to vss'),
    (P, 'MS2', sw, dict(d='vpb', g='en', s='vdd', b='vdd'), 'off: loads to vdd'),
    (P, 'MS3', sw, dict(d='vgc', g='en', s='vdd', b='vdd'), 'off: trim to vdd'),
    (N, 'MS4', sw, dict(d='gca', g='enb', s='vss', b='vss'), 'off: ncasc to vss'),
    (N, 'MS5', sw, dict(d='gcb', g='enb', s='vss', b='vss'), None),
    (P, 'MS6', sw, dict(d='gpa', g='en', s='vdd', b='vdd'), 'off: pcasc to vdd'),
    (P, 'MS7', sw, dict(d='gpb', g='en', s='vdd', b='vdd'), None),
    (N, 'MS8', dict(w='2u', l='0.13u'), dict(d='ryx', g='en', s='vss', b='vss'), 'off: no ry current'),
])
devs += row(-250, [
    (N, 'MB0', dict(w='22.5u', l='1.8u'), dict(d='ib', g='ib', s='vss', b='vss'), 'ib diode, 10 ua, same l as tails'),
    (N, 'MB1', dict(w='21.4u', l='1.8u'), dict(d='vpb', g='ib', s='vss', b='vss'), '11.7 ua to the load master'),
    (P, 'MPD', dict(w='20u', l='2u', ng=2), dict(d='vpb', g='vpb', s='vdd', b='vdd'), 'load master, 1:13'),
    (P, 'MPX1', dict(w='2u', l='2u'), dict(d='gca', g='vpb', s='vdd', b='vdd'), '1.2 ua boost load'),
    (P, 'MPX2', dict(w='2u', l='2u'), dict(d='gcb', g='vpb', s='vdd', b='vdd'), None),
])
devs += row(0, [
    (P, 'ML1', dict(w='260u', l='2u', ng=26), dict(d='ua', g='vpb', s='vdd', b='vdd'), 'l=2u, wl=520u2: gm 1.6 ms, sigma 0.1%'),
    (P, 'ML2', dict(w='260u', l='2u', ng=26), dict(d='ub', g='vpb', s='vdd', b='vdd'), None),
    (P, 'MK1', dict(w='24u', l='1u', ng=3), dict(d='ua', g='vgc', s='vdd', b='vdd'), 'cmfb trim, 30 ua of 180'),
    (P, 'MK2', dict(w='24u', l='1u', ng=3), dict(d='ub', g='vgc', s='vdd', b='vdd'), None),
    (P, 'MY1', dict(w='70u', l='0.5u', ng=7), dict(d='gpa', g='ua', s='vdd', b='vdd'), 'pcasc boost: vsd(load) = vsg(my)'),
    (P, 'MY2', dict(w='70u', l='0.5u', ng=7), dict(d='gpb', g='ub', s='vdd', b='vdd'), None),
    (R, 'RY1', dict(w='0.5e-6', l='211e-6'), dict(p='gpa', m='ryx'), '110k: iy rises with gpa'),
    (R, 'RY2', dict(w='0.5e-6', l='211e-6'), dict(p='gpb', m='ryx'), None),
])
devs += row(250, [
    (P, 'MPC1', dict(w='60u', l='0.3u', ng=6), dict(d='pp', g='gpa', s='ua', b='vdd'), 'l=0.3u: low c at p'),
    (P, 'MPC2', dict(w='60u', l='0.3u', ng=6), dict(d='pn', g='gpb', s='ub', b='vdd'), None),
    (N, 'MC1', dict(w='60u', l='0.5u', ng=6), dict(d='pp', g='gca', s='da', b='vss'), 'boosted ncasc'),
    (N, 'MC2', dict(w='60u', l='0.5u', ng=6), dict(d='pn', g='gcb', s='db', b='vss'), None),
    (N, 'MX1', dict(w='20u', l='0.5u', ng=2), dict(d='gca', g='da', s='sa', b='vss'), 'boost amp: vds(m1) = vgs(mx)'),
    (N, 'MX2', dict(w='20u', l='0.5u', ng=2), dict(d='gcb', g='db', s='sb', b='vss'), None),
])
devs += row(500, [
    (N, 'M1', dict(w='80u', l='0.5u', ng=8), dict(d='da', g='inp', s='sa', b='vss'), 'weak inv, gm 3 ms at 180 ua'),
    (N, 'M2', dict(w='80u', l='0.5u', ng=8), dict(d='db', g='inn', s='sb', b='vss'), None),
    (R, 'RS', dict(w='1e-6', l='14.33e-6'), dict(p='sa', m='sb'), '3.8k: gm*rs/2 ~ 5 for gm 0.5 ms'),
])
devs += row(750, [
    (N, 'MT1', dict(w='405u', l='1.8u', ng=18), dict(d='sa', g='ib', s='vss', b='vss'), '1:18, wl=729u2: sigma(di/i) 0.3%, vds 0.14 v at ss_cold'),
    (N, 'MT2', dict(w='405u', l='1.8u', ng=18), dict(d='sb', g='ib', s='vss', b='vss'), None),
])
devs += row(1000, [
    (N, 'MQ1', dict(w='4u', l='0.5u'), dict(d='d1', g='pp', s='sca', b='vss'), 'cmfb sense: gates only on p'),
    (N, 'MQ2', dict(w='4u', l='0.5u'), dict(d='vgc', g='vcm', s='sca', b='vss'), None),
    (N, 'MQ3', dict(w='4u', l='0.5u'), dict(d='d1', g='pn', s='scb', b='vss'), None),
    (N, 'MQ4', dict(w='4u', l='0.5u'), dict(d='vgc', g='vcm', s='scb', b='vss'), None),
    (P, 'MCD', dict(w='8u', l='1u'), dict(d='vgc', g='vgc', s='vdd', b='vdd'), 'trim master, 1:3'),
    (P, 'MCE', dict(w='8u', l='1u'), dict(d='d1', g='d1', s='vdd', b='vdd'), 'dummy load'),
    (N, 'MTA', dict(w='22.5u', l='1.8u'), dict(d='sca', g='ib', s='vss', b='vss'), '10 ua'),
    (N, 'MTB', dict(w='22.5u', l='1.8u'), dict(d='scb', g='ib', s='vss', b='vss'), None),
])
ports = [('ipin', 'inp'), ('ipin', 'inn'), ('iopin', 'pp'), ('iopin', 'pn'), ('ipin', 'vcm'), ('ipin', 'ib'),
         ('ipin', 'en'), ('iopin', 'vdd'), ('iopin', 'vss')]
texts = [('junction areas left to the kit (as/ad/ps/pd unset)', -400, -750)]
write(sys.argv[1], ports, devs, texts)
