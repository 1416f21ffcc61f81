import numpy as np
cols = ['t','clk','d','q','m1','m2','s1','s2']
runs = {j: np.loadtxt(f'traj_{j}', skiprows=1) for j in range(10)}
tg = np.arange(2.4e-9, 6.0e-9, 1e-12)
def g(j,c): d=runs[j]; return np.interp(tg, d[:,0], d[:,cols.index(c)])
def ddiff(a,b,x,y): return np.abs((g(a,x)-g(a,y))-(g(b,x)-g(b,y)))
def fit(a,b,x,y,t0,t1):
    m = (tg>=t0)&(tg<=t1); ld = np.log(ddiff(a,b,x,y)[m])
    p = np.polyfit(tg[m], ld, 1); return 1/p[0]
print('local tau (ps), 100 ps windows, pair divergence of loop difference')
print('window   master(m1-m2) pairs 01 23 | slave(s1-s2) pairs 01 23')
for t0 in np.arange(2.7,4.45,0.05):
    t0*=1e-9; t1=t0+0.1e-9
    print('%.2f-%.2f'%(t0*1e9,t1*1e9), ' '.join('%7.1f'%(fit(a,b,'m1','m2',t0,t1)*1e12) for a,b in [(0,1),(2,3)]), '|',
          ' '.join('%7.1f'%(fit(a,b,'s1','s2',t0,t1)*1e12) for a,b in [(0,1),(2,3)]),
          '  |d(s1-s2)| 01: %.2e'%ddiff(0,1,'s1','s2')[int((t0-tg[0])/1e-12)])
print('master 2.8-3.4 ns:', ['%.1f'%(fit(a,b,'m1','m2',2.8e-9,3.4e-9)*1e12) for a,b in [(0,1),(2,3),(4,5)]])
print('slave 3.75-4.35 ns:', ['%.1f'%(fit(a,b,'s1','s2',3.75e-9,4.35e-9)*1e12) for a,b in [(0,1)]],
      ' 3.75-4.05:', ['%.1f'%(fit(a,b,'s1','s2',3.75e-9,4.05e-9)*1e12) for a,b in [(0,1),(2,3)]])
# single-run slope of ln|V1-V2 - plateau|
for j in [0,1]:
    ds = g(j,'s1')-g(j,'s2'); 
    print('run',j,'s1-s2 at 3.8,4.0,4.2,4.4 ns:', ['%.4f'%ds[int((t-2.4)/1e-3)] for t in [3.8,4.0,4.2,4.4]])
