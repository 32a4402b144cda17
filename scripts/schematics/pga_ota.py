import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_sch import row, write
N, P, R = 'nmos', 'pmos', 'rppd'
sw = dict(w='1u', l='0.13u')
devs = []
devs += row(-500, [
    (P, 'MIP', dict(w='1u', l='0.13u'), dict(d='enb', g='en', s='vdd', b='vdd'), 'en inverter'),
    (N, 'MIN', dict(w='0.5u', l='0.13u'), dict(d='enb', g='en', s='vss', b='vss'), None),
    (N, 'MS1', sw, dict(d='ib', g='enb', s='vss', b='vss'), 'off: bias to vss'),
    (P, 'MS2', sw, dict(d='vpb', g='en', s='vdd', b='vdd'), 'off: sources to vdd'),
    (P, 'MS3', sw, dict(d='vgc', g='en', s='vdd', b='vdd'), 'off: cmfb to vdd'),
    (N, 'MS4', sw, dict(d='vns', g='enb', s='vss', b='vss'), 'off: cmfb sinks to vss'),
    (P, 'MS5', sw, dict(d='vpc', g='en', s='vdd', b='vdd'), 'off: pcasc to vdd'),
    (N, 'MS6', sw, dict(d='gna', g='enb', s='vss', b='vss'), 'off: ncasc to vss'),
    (N, 'MS7', sw, dict(d='gnb', g='enb', s='vss', b='vss'), None),
    (N, 'MS8', dict(w='2u', l='0.13u'), dict(d='vpb', g='en', s='vpx', b='vss'), 'off: stack, leakage < 1 ua'),
    (N, 'MS9', dict(w='2u', l='0.13u'), dict(d='vpc', g='en', s='vcx', b='vss'), None),
    (P, 'MS10', dict(w='2u', l='0.13u'), dict(d='rkt', g='enb', s='vdd', b='vdd'), 'off: no rk current'),
    (N, 'MS11', sw, dict(d='gk', g='enb', s='vss', b='vss'), 'off: pair cascode to vss'),
])
devs += row(-250, [
    (N, 'MB0', dict(w='22.5u', l='1.8u'), dict(d='ib', g='ib', s='vss', b='vss'), 'ib diode, 10 ua, same l as tails'),
    (N, 'MB1', dict(w='22.5u', l='1.8u'), dict(d='vpx', g='ib', s='vss', b='vss'), '12.2 ua at high vds'),
    (P, 'MPD', dict(w='40u', l='3u', ng=4), dict(d='vpb', g='vpb', s='vdd', b='vdd'), 'source master, 1:12.75, 153 ua'),
    (N, 'MB2', dict(w='22.5u', l='1.8u'), dict(d='vcx', g='ib', s='vss', b='vss'), None),
    (P, 'MPB', dict(w='2.4u', l='2u'), dict(d='vpc', g='vpc', s='vdd', b='vdd'), 'vsd ps 0.21, pc 0.20 at ss_cold'),
    (P, 'MPR', dict(w='40u', l='3u', ng=4), dict(d='vrn', g='vpb', s='vdd', b='vdd'), 'vrn = 12.2 ua * rn'),
    (R, 'RN', dict(w='1e-6', l='67e-6'), dict(p='vrn', m='vss'), '17.5k: vds(ns) 0.2 v'),
    (N, 'MB3', dict(w='22.5u', l='1.8u'), dict(d='gk', g='ib', s='vss', b='vss'), None),
    (R, 'RK', dict(w='1e-6', l='72e-6'), dict(p='rkt', m='gk'), '18.8k: gk = vdd - 0.27 v'),
])
devs += row(0, [
    (P, 'MPS1', dict(w='510u', l='3u', ng=51), dict(d='fa', g='vpb', s='vdd', b='vdd'), 'l=3u: ro at 150 ua, vdss 0.16 v'),
    (P, 'MPS2', dict(w='510u', l='3u', ng=51), dict(d='fb', g='vpb', s='vdd', b='vdd'), None),
    (P, 'MPC1', dict(w='40u', l='1u', ng=4), dict(d='pp', g='vpc', s='fa', b='vdd'), 'w/l=40: vdss 0.18 v, low c at p'),
    (P, 'MPC2', dict(w='40u', l='1u', ng=4), dict(d='pn', g='vpc', s='fb', b='vdd'), None),
    (N, 'MCI1', dict(w='80u', l='0.5u', ng=8), dict(d='fa', g='gk', s='ka', b='vss'), 'pair cascode: rout at fold, no miller'),
    (N, 'MCI2', dict(w='80u', l='0.5u', ng=8), dict(d='fb', g='gk', s='kb', b='vss'), None),
])
devs += row(250, [
    (N, 'MNC1', dict(w='20u', l='1u', ng=2), dict(d='pp', g='gna', s='na', b='vss'), 'boosted ncasc, vdss 0.15 v'),
    (N, 'MNC2', dict(w='20u', l='1u', ng=2), dict(d='pn', g='gnb', s='nb', b='vss'), None),
    (N, 'MNS1', dict(w='56.25u', l='1.8u', ng=3), dict(d='na', g='ib', s='vss', b='vss'), '22 ua fixed, tracks the tails'),
    (N, 'MNS2', dict(w='56.25u', l='1.8u', ng=3), dict(d='nb', g='ib', s='vss', b='vss'), None),
    (N, 'MNF1', dict(w='10.5u', l='1u'), dict(d='na', g='vns', s='vss', b='vss'), '26 ua from cmfb, l=1u: small gate c'),
    (N, 'MNF2', dict(w='10.5u', l='1u'), dict(d='nb', g='vns', s='vss', b='vss'), None),
])
devs += row(500, [
    (P, 'MXT1', dict(w='12u', l='3u'), dict(d='tba', g='vpb', s='vdd', b='vdd'), 'boost amp: na held at vrn'),
    (P, 'MXA1', dict(w='4u', l='4u'), dict(d='gna', g='na', s='tba', b='vdd'), 'pmos pair: input near vss'),
    (P, 'MXB1', dict(w='4u', l='4u'), dict(d='bda', g='vrn', s='tba', b='vdd'), None),
    (N, 'MXL1', dict(w='2u', l='2u'), dict(d='gna', g='bda', s='vss', b='vss'), None),
    (N, 'MXD1', dict(w='2u', l='2u'), dict(d='bda', g='bda', s='vss', b='vss'), None),
    (P, 'MXT2', dict(w='12u', l='3u'), dict(d='tbb', g='vpb', s='vdd', b='vdd'), None),
    (P, 'MXA2', dict(w='4u', l='4u'), dict(d='gnb', g='nb', s='tbb', b='vdd'), None),
    (P, 'MXB2', dict(w='4u', l='4u'), dict(d='bdb', g='vrn', s='tbb', b='vdd'), None),
    (N, 'MXL2', dict(w='2u', l='2u'), dict(d='gnb', g='bdb', s='vss', b='vss'), None),
    (N, 'MXD2', dict(w='2u', l='2u'), dict(d='bdb', g='bdb', s='vss', b='vss'), None),
])
devs += row(750, [
    (N, 'M1', dict(w='80u', l='0.5u', ng=8), dict(d='ka', g='inp', s='sa', b='vss'), 'weak inv, gm 2.1 ms at 105 ua'),
    (N, 'M2', dict(w='80u', l='0.5u', ng=8), dict(d='kb', g='inn', s='sb', b='vss'), None),
    (R, 'RS', dict(w='1e-6', l='10.1e-6'), dict(p='sa', m='sb'), '2.7k: gm 0.5 ms half-circuit'),
    (N, 'MT1', dict(w='225u', l='1.8u', ng=10), dict(d='sa', g='ib', s='vss', b='vss'), '1:10, vds 0.19 v at ss_cold'),
    (N, 'MT2', dict(w='225u', l='1.8u', ng=10), dict(d='sb', g='ib', s='vss', b='vss'), None),
])
devs += row(1000, [
    (N, 'MQ1', dict(w='8u', l='0.5u'), dict(d='vgc', g='pp', s='sca', b='vss'), 'cmfb sense: gates only on p'),
    (N, 'MQ2', dict(w='8u', l='0.5u'), dict(d='d1', g='vcm', s='sca', b='vss'), None),
    (N, 'MQ3', dict(w='8u', l='0.5u'), dict(d='vgc', g='pn', s='scb', b='vss'), None),
    (N, 'MQ4', dict(w='8u', l='0.5u'), dict(d='d1', g='vcm', s='scb', b='vss'), None),
    (N, 'MTA', dict(w='22.5u', l='1.8u'), dict(d='sca', g='ib', s='vss', b='vss'), '10 ua'),
    (N, 'MTB', dict(w='22.5u', l='1.8u'), dict(d='scb', g='ib', s='vss', b='vss'), None),
    (P, 'MCD', dict(w='8u', l='1u'), dict(d='vgc', g='vgc', s='vdd', b='vdd'), 'p high: more sink current'),
    (P, 'MCE', dict(w='8u', l='1u'), dict(d='d1', g='d1', s='vdd', b='vdd'), 'dummy load'),
    (P, 'MCM', dict(w='8u', l='1u'), dict(d='vns', g='vgc', s='vdd', b='vdd'), None),
    (N, 'MND', dict(w='5u', l='1u'), dict(d='vns', g='vns', s='vss', b='vss'), 'cm loop gain ~8 into 31.7k'),
])
ports = [('ipin', 'inp'), ('ipin', 'inn'), ('iopin', 'pp'), ('iopin', 'pn'), ('ipin', 'vcm'), ('ipin', 'ib'),
         ('ipin', 'en'), ('iopin', 'vdd'), ('iopin', 'vss')]
texts = [('junction areas left to the kit (as/ad/ps/pd unset)', -400, -750)]
write(sys.argv[1], ports, devs, texts)
