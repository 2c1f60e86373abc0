* trigger admission stimulus, written by tools/admission_stimulus.py
*
* period 0: reference
* period 1: reference
* period 2: reference
* period 3: rise_-1000ps
* period 4: rise_-500ps
* period 5: rise_-300ps
* period 6: rise_-250ps
* period 7: rise_-200ps
* period 8: rise_-150ps
* period 9: rise_-100ps
* period 10: rise_-50ps
* period 11: rise_+0ps
* period 12: rise_+50ps
* period 13: rise_+100ps
* period 14: rise_+150ps
* period 15: rise_+200ps
* period 16: rise_+250ps
* period 17: rise_+300ps
* period 18: rise_+500ps
* period 19: rise_+1000ps
* period 20: rise_+4000ps
* period 21: reference
* period 22: reference
* period 23: fall_+4000ps
* period 24: fall_+1000ps
* period 25: fall_+500ps
* period 26: fall_+300ps
* period 27: fall_+250ps
* period 28: fall_+200ps
* period 29: fall_+150ps
* period 30: fall_+100ps
* period 31: fall_+50ps
* period 32: fall_+0ps
* period 33: fall_-50ps
* period 34: fall_-100ps
* period 35: fall_-150ps
* period 36: fall_-200ps
* period 37: fall_-250ps
* period 38: fall_-300ps
* period 39: fall_-500ps
* period 40: fall_-1000ps
* period 41: reference
* period 42: reference
* period 43: flight_before_arming
* period 44: flight_in_gate
* period 45: reference
* period 46: rise_while_trig_high
* period 47: reference
* the deck's transient must run to 2384.0 ns
vtrig trigs 0 pwl(
+ 0.0000n 0 9.9500n 0 10.0500n {vdd} 14.9500n {vdd}
+ 15.0500n 0 59.9500n 0 60.0500n {vdd} 64.9500n {vdd}
+ 65.0500n 0 109.9500n 0 110.0500n {vdd} 114.9500n {vdd}
+ 115.0500n 0 159.9500n 0 160.0500n {vdd} 164.9500n {vdd}
+ 165.0500n 0 209.9500n 0 210.0500n {vdd} 214.9500n {vdd}
+ 215.0500n 0 259.9500n 0 260.0500n {vdd} 264.9500n {vdd}
+ 265.0500n 0 309.9500n 0 310.0500n {vdd} 314.9500n {vdd}
+ 315.0500n 0 359.9500n 0 360.0500n {vdd} 364.9500n {vdd}
+ 365.0500n 0 409.9500n 0 410.0500n {vdd} 414.9500n {vdd}
+ 415.0500n 0 459.9500n 0 460.0500n {vdd} 464.9500n {vdd}
+ 465.0500n 0 509.9500n 0 510.0500n {vdd} 514.9500n {vdd}
+ 515.0500n 0 559.9500n 0 560.0500n {vdd} 564.9500n {vdd}
+ 565.0500n 0 609.9500n 0 610.0500n {vdd} 614.9500n {vdd}
+ 615.0500n 0 659.9500n 0 660.0500n {vdd} 664.9500n {vdd}
+ 665.0500n 0 709.9500n 0 710.0500n {vdd} 714.9500n {vdd}
+ 715.0500n 0 759.9500n 0 760.0500n {vdd} 764.9500n {vdd}
+ 765.0500n 0 809.9500n 0 810.0500n {vdd} 814.9500n {vdd}
+ 815.0500n 0 859.9500n 0 860.0500n {vdd} 864.9500n {vdd}
+ 865.0500n 0 909.9500n 0 910.0500n {vdd} 914.9500n {vdd}
+ 915.0500n 0 959.9500n 0 960.0500n {vdd} 964.9500n {vdd}
+ 965.0500n 0 1009.9500n 0 1010.0500n {vdd} 1014.9500n {vdd}
+ 1015.0500n 0 1059.9500n 0 1060.0500n {vdd} 1064.9500n {vdd}
+ 1065.0500n 0 1109.9500n 0 1110.0500n {vdd} 1114.9500n {vdd}
+ 1115.0500n 0 1159.9500n 0 1160.0500n {vdd} 1164.9500n {vdd}
+ 1165.0500n 0 1209.9500n 0 1210.0500n {vdd} 1214.9500n {vdd}
+ 1215.0500n 0 1259.9500n 0 1260.0500n {vdd} 1264.9500n {vdd}
+ 1265.0500n 0 1309.9500n 0 1310.0500n {vdd} 1314.9500n {vdd}
+ 1315.0500n 0 1359.9500n 0 1360.0500n {vdd} 1364.9500n {vdd}
+ 1365.0500n 0 1409.9500n 0 1410.0500n {vdd} 1414.9500n {vdd}
+ 1415.0500n 0 1459.9500n 0 1460.0500n {vdd} 1464.9500n {vdd}
+ 1465.0500n 0 1509.9500n 0 1510.0500n {vdd} 1514.9500n {vdd}
+ 1515.0500n 0 1559.9500n 0 1560.0500n {vdd} 1564.9500n {vdd}
+ 1565.0500n 0 1609.9500n 0 1610.0500n {vdd} 1614.9500n {vdd}
+ 1615.0500n 0 1659.9500n 0 1660.0500n {vdd} 1664.9500n {vdd}
+ 1665.0500n 0 1709.9500n 0 1710.0500n {vdd} 1714.9500n {vdd}
+ 1715.0500n 0 1759.9500n 0 1760.0500n {vdd} 1764.9500n {vdd}
+ 1765.0500n 0 1809.9500n 0 1810.0500n {vdd} 1814.9500n {vdd}
+ 1815.0500n 0 1859.9500n 0 1860.0500n {vdd} 1864.9500n {vdd}
+ 1865.0500n 0 1909.9500n 0 1910.0500n {vdd} 1914.9500n {vdd}
+ 1915.0500n 0 1959.9500n 0 1960.0500n {vdd} 1964.9500n {vdd}
+ 1965.0500n 0 2009.9500n 0 2010.0500n {vdd} 2014.9500n {vdd}
+ 2015.0500n 0 2059.9500n 0 2060.0500n {vdd} 2064.9500n {vdd}
+ 2065.0500n 0 2109.9500n 0 2110.0500n {vdd} 2114.9500n {vdd}
+ 2115.0500n 0 2159.9500n 0 2160.0500n {vdd} 2164.9500n {vdd}
+ 2165.0500n 0 2209.9500n 0 2210.0500n {vdd} 2214.9500n {vdd}
+ 2215.0500n 0 2259.9500n 0 2260.0500n {vdd} 2264.9500n {vdd}
+ 2265.0500n 0 2309.9500n 0 2310.0500n {vdd} 2314.9500n {vdd}
+ 2315.0500n 0 2359.9500n 0 2360.0500n {vdd} 2364.9500n {vdd}
+ 2365.0500n 0
+ )
ven ens 0 pwl(
+ 0.0000n {vdd} 134.9500n {vdd} 135.0500n 0 158.9500n 0
+ 159.0500n {vdd} 184.9500n {vdd} 185.0500n 0 209.4500n 0
+ 209.5500n {vdd} 234.9500n {vdd} 235.0500n 0 259.6500n 0
+ 259.7500n {vdd} 284.9500n {vdd} 285.0500n 0 309.7000n 0
+ 309.8000n {vdd} 334.9500n {vdd} 335.0500n 0 359.7500n 0
+ 359.8500n {vdd} 384.9500n {vdd} 385.0500n 0 409.8000n 0
+ 409.9000n {vdd} 434.9500n {vdd} 435.0500n 0 459.8500n 0
+ 459.9500n {vdd} 484.9500n {vdd} 485.0500n 0 509.9000n 0
+ 510.0000n {vdd} 534.9500n {vdd} 535.0500n 0 559.9500n 0
+ 560.0500n {vdd} 584.9500n {vdd} 585.0500n 0 610.0000n 0
+ 610.1000n {vdd} 634.9500n {vdd} 635.0500n 0 660.0500n 0
+ 660.1500n {vdd} 684.9500n {vdd} 685.0500n 0 710.1000n 0
+ 710.2000n {vdd} 734.9500n {vdd} 735.0500n 0 760.1500n 0
+ 760.2500n {vdd} 784.9500n {vdd} 785.0500n 0 810.2000n 0
+ 810.3000n {vdd} 834.9500n {vdd} 835.0500n 0 860.2500n 0
+ 860.3500n {vdd} 884.9500n {vdd} 885.0500n 0 910.4500n 0
+ 910.5500n {vdd} 934.9500n {vdd} 935.0500n 0 960.9500n 0
+ 961.0500n {vdd} 984.9500n {vdd} 985.0500n 0 1013.9500n 0
+ 1014.0500n {vdd} 1163.9500n {vdd} 1164.0500n 0 1184.9500n 0
+ 1185.0500n {vdd} 1210.9500n {vdd} 1211.0500n 0 1234.9500n 0
+ 1235.0500n {vdd} 1260.4500n {vdd} 1260.5500n 0 1284.9500n 0
+ 1285.0500n {vdd} 1310.2500n {vdd} 1310.3500n 0 1334.9500n 0
+ 1335.0500n {vdd} 1360.2000n {vdd} 1360.3000n 0 1384.9500n 0
+ 1385.0500n {vdd} 1410.1500n {vdd} 1410.2500n 0 1434.9500n 0
+ 1435.0500n {vdd} 1460.1000n {vdd} 1460.2000n 0 1484.9500n 0
+ 1485.0500n {vdd} 1510.0500n {vdd} 1510.1500n 0 1534.9500n 0
+ 1535.0500n {vdd} 1560.0000n {vdd} 1560.1000n 0 1584.9500n 0
+ 1585.0500n {vdd} 1609.9500n {vdd} 1610.0500n 0 1634.9500n 0
+ 1635.0500n {vdd} 1659.9000n {vdd} 1660.0000n 0 1684.9500n 0
+ 1685.0500n {vdd} 1709.8500n {vdd} 1709.9500n 0 1734.9500n 0
+ 1735.0500n {vdd} 1759.8000n {vdd} 1759.9000n 0 1784.9500n 0
+ 1785.0500n {vdd} 1809.7500n {vdd} 1809.8500n 0 1834.9500n 0
+ 1835.0500n {vdd} 1859.7000n {vdd} 1859.8000n 0 1884.9500n 0
+ 1885.0500n {vdd} 1909.6500n {vdd} 1909.7500n 0 1934.9500n 0
+ 1935.0500n {vdd} 1959.4500n {vdd} 1959.5500n 0 1984.9500n 0
+ 1985.0500n {vdd} 2008.9500n {vdd} 2009.0500n 0 2034.9500n 0
+ 2035.0500n {vdd} 2161.9500n {vdd} 2162.0500n 0 2167.9500n 0
+ 2168.0500n {vdd} 2219.9500n {vdd} 2220.0500n 0 2223.9500n 0
+ 2224.0500n {vdd} 2284.9500n {vdd} 2285.0500n 0 2312.9500n 0
+ 2313.0500n {vdd}
+ )
