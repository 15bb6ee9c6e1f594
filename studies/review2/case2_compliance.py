# reads pmos_<corner>_<temp>.txt (vd, iout_uA) and the vsg from case2_pmos_*.log
import re, glob
import numpy as np
vsg = {}
for f in glob.glob('case2_pmos_*.log'):
    for line in open(f):
        m = re.match(r'RESG (\S+) (\S+) vsg=(\S+)', line)
        if m: vsg[(m.group(1), m.group(2))] = float(m.group(3))
print("corner temp  Vsg   I(matched)  Vsd@-1%matched  I(Vsd=1.8)  Vsd@-1%CLMfit  I@Vsd0.2  I@Vsd0.3")
for c,t in [('tt','27'),('ss','-40'),('sf','-40'),('fs','-40'),('ff','-40'),('ss','85'),('sf','85'),('fs','85'),('ff','85')]:
    d = np.loadtxt(f'pmos_{c}_{t}.txt')
    vd, i = d[:,0], d[:,1]
    vsd = 1.8 - vd
    o = np.argsort(vsd); vsd, i = vsd[o], i[o]
    im = np.interp(vsg[(c,t)], vsd, i)
    # largest... smallest Vsd above which I >= 0.99 im  (current rises monotonically with Vsd)
    vc1 = np.interp(0.99*im, i, vsd)
    sel = (vsd >= 0.6) & (vsd <= 1.2)
    p = np.polyfit(vsd[sel], i[sel], 1)
    fit = np.polyval(p, vsd)
    bad = np.where(i < 0.99*fit)[0]
    vc2 = vsd[bad.max()+1] if len(bad) else float('nan')
    print(f"{c} {t:>4}  {vsg[(c,t)]:.3f}  {im:.3f}  {vc1:.3f}  {np.interp(1.8,vsd,i):.3f}  {vc2:.3f}  {np.interp(0.2,vsd,i):.3f}  {np.interp(0.3,vsd,i):.3f}")
