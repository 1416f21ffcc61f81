import re, sys
for f in sys.argv[1:]:
    txt = open(f).read()
    lo = float(re.search(r'^lo = (\S+)', txt, re.M).group(1)); hi = float(re.search(r'^hi = (\S+)', txt, re.M).group(1))
    b = (lo+hi)/2
    print(f, 'balance (GATE 50%% - CLK 50%%) = %.6f ps, bracket %.1e s' % (b*1e12, hi-lo))
    blocks = txt.split('Doing analysis')
    print(' offset-b(s)   offset(ps)   GCLK peak(V)  t_peak-tCLK(ps)  GCLK>0.9V(ps)  M0 end(V)  GCLK end(V)')
    for bl in blocks:
        m = re.search(r'RESULT point (\d+)', bl)
        if not m: continue
        mid = float(re.search(r'const\.mid = (\S+)', bl).group(1))
        g = re.search(r'gpeak\s+=\s+(\S+) at=\s+(\S+)', bl)
        up = re.search(r'^tup\s+=\s+(\S+)', bl, re.M); dn = re.search(r'^tdn\s+=\s+(\S+)', bl, re.M)
        w = (float(dn.group(1))-float(up.group(1)))*1e12 if up and dn else None
        if up and not dn: w = 'stays high'
        m0 = float(re.search(r'tran\d+\.m0end = (\S+)', bl).group(1)); ge = float(re.search(r'tran\d+\.gend = (\S+)', bl).group(1))
        print('%+9.0e  %12.4f  %8.3f  %10.1f  %12s  %9.4f  %9.4f' % (mid-b, mid*1e12, float(g.group(1)), (float(g.group(2))-2e-9)*1e12,
              '-' if w is None else (w if isinstance(w,str) else '%.1f'%w), m0, ge))
