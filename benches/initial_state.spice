* ==============================================================================
* initial_state.spice  designed initial state of the stage's slow nodes
* ==============================================================================
* Values are the tt operating point of the OTA, CMFB and bias cells from the
* ota bench; the warm-up cycles of each bench absorb what differs at a corner.
.ic v(xdut.xota.mid)=0.7215   v(xdut.xota.s1p)=0.7215  v(xdut.xota.s1n)=0.7215
+   v(xdut.xota.cp)=0.9865    v(xdut.xota.cn)=0.9865   v(xdut.xota.dp)=0.4216
+   v(xdut.xota.dn)=0.4216    v(xdut.xota.tail)=0.2309 v(xdut.xota.zp)=0.7215
+   v(xdut.xota.zn)=0.7215    v(xdut.vcmfb)=0.4330     v(xdut.xcmfb.ap)=0.6000
+   v(xdut.xcmfb.an)=0.6000   v(xdut.xcmfb.bp)=0.4359  v(xdut.xcmfb.bn)=0.4359
+   v(xdut.vcmi)=0.6802       v(xdut.vbn)=0.4444       v(xdut.vbc)=0.8837
+   v(xdut.vbpc)=0.4731       v(xdut.vbcm)=0.4359      v(xdut.xbias.pbias)=0.6433
+   v(xdut.xbias.tailr)=0.2353 v(xdut.xbias.pcasc)=0.7188
+   v(resp)=0.5971            v(resn)=0.5971           v(xdut.tmp)=0.6802
+   v(xdut.tmn)=0.6802
