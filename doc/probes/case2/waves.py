import numpy as np, sys
tag = sys.argv[1]
for j in [3,6,8,9,11]:
    d = np.loadtxt(f'wave{tag}_{j}', skiprows=1)
    print(f'point {j}: t-tCLK(ps)  CLK  GCLK  M0  latchnode  nand')
    for tp in [0,50,100,150,200,250,300,350,400,500,700,1000,1500,1900]:
        t = 2e-9 + tp*1e-12
        v = [np.interp(t, d[:,0], d[:,c]) for c in range(1,7)]
        print('  %5d  %.3f %.3f %.3f %.3f %.3f' % (tp, v[0], v[2], v[3], v[4], v[5]))
