* copies of the core's rppd sense resistors, each on a known current, so that a
* bench reads the resistance at its own corner and temperature
IR1COPY 0 r1copy 0.5m
XR1COPY r1copy 0 0 rppd w=2u l=1.2u
IR2COPY 0 r2copy 20u
XR2COPY r2copy 0 0 rppd w=2u l=5.5u
IRBCOPY 0 rbcopy 0.2m
XRBCOPY rbcopy 0 0 rppd w=2u l=1.1u
IRYCOPY 0 rycopy 40u
XRYCOPY rycopy 0 0 rppd w=1u l=16u
IBALCOPY 0 balcopy 0.2m
XBALCOPY balcopy 0 0 rppd w=4u l=1.1u
IR3COPY 0 r3copy 10u
XR3COPY r3copy 0 0 rppd w=2u l=2.13u
IR2YCOPY 0 r2ycopy 60n
XR2YCOPY r2ycopy 0 0 rppd w=0.5u l=115u
