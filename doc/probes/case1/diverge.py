import numpy as np
cols = ['t','clk','d','q','m1','m2','s1','s2']
runs = {j: np.loadtxt(f'traj_{j}', skiprows=1) for j in range(10)}
tg = np.arange(2.4e-9, 6.0e-9, 1e-12)
def g(j,c): d=runs[j]; return np.interp(tg, d[:,0], d[:,cols.index(c)])
print('time(ns)  m1 m2 s1 s2 (run0) | log10|dm1| log10|ds1| for pairs (0,1) (2,3) (4,5) (6,7)')
for t in [2.5,2.6,2.7,2.8,2.9,3.0,3.1,3.2,3.3,3.4,3.45,3.5,3.55,3.6,3.7,3.8,3.9,4.0,4.1,4.2,4.3,4.4,4.5,4.6,4.8,5.0]:
    i = int(round((t*1e-9-tg[0])/1e-12))
    row = [g(0,c)[i] for c in ['m1','m2','s1','s2']]
    pr = []
    for a,b in [(0,1),(2,3),(4,5),(6,7)]:
        dm = abs(g(a,'m1')[i]-g(b,'m1')[i]); ds = abs(g(a,'s1')[i]-g(b,'s1')[i])
        pr.append('%6.2f %6.2f' % (np.log10(dm+1e-30), np.log10(ds+1e-30)))
    print('%.2f' % t, ' '.join('%.4f'%x for x in row), '|', ' | '.join(pr))
