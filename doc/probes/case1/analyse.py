import numpy as np
runs = {}
for j in range(10):
    d = np.loadtxt(f'traj_{j}', skiprows=1)
    runs[j] = d
cols = ['t','clk','d','q','m1','m2','s1','s2']
def at(d, c, t):
    return np.interp(t, d[:,0], d[:,cols.index(c)])
def cross(d, c, lvl, after):
    t = d[:,0]; v = d[:,cols.index(c)]
    idx = np.where((t > after) & (np.sign(v[1:]-lvl) != np.sign(v[:-1]-lvl))[:len(t)-1] if False else (t[1:] > after) & (np.sign(v[1:]-lvl) != np.sign(v[:-1]-lvl)))[0]
    if len(idx)==0: return None
    i = idx[-1]
    return t[i] + (lvl-v[i])*(t[i+1]-t[i])/(v[i+1]-v[i])
print('run  q@4.5  tQ50(ns)  m1-m2@3.0 @3.45  s1@3.5 s2@3.5  s1-s2@4.0')
for j,d in runs.items():
    tq = cross(d,'q',0.9,2.5e-9)
    print(j, '%.3f'%at(d,'q',4.5e-9), None if tq is None else '%.4f'%(tq*1e9),
          '%.4f %.4f'%(at(d,'m1',3.0e-9)-at(d,'m2',3.0e-9), at(d,'m1',3.45e-9)-at(d,'m2',3.45e-9)),
          '%.4f %.4f'%(at(d,'s1',3.5e-9), at(d,'s2',3.5e-9)), '%.4f'%(at(d,'s1',4.0e-9)-at(d,'s2',4.0e-9)))
