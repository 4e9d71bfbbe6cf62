# Characteriser check on the kit's sg13g2_dfrbpq_1 (typ)

Command: `python -m mcs.views --kit-report` (characterisation data: lib/char/sg13g2_dfrbpq_1_typ.json; reference: sg13g2_stdcell_typ_1p20V_25C.lib). Our characteriser (mcs.characterise) on the kit's SPICE netlist with RESET_B tied high, compared with the kit's own Liberty tables point by point. Difference = ours / kit - 1 (constraints: ours - kit in ps, since they cross zero).

| arc | points | max abs diff | mean diff | within 10 % |
|---|---|---|---|---|
| CLK->Q cell_rise | 49 | 4.0 % | +1.2 % | 49/49 |
| CLK->Q cell_fall | 49 | 7.7 % | -3.4 % | 49/49 |
| CLK->Q rise_transition | 49 | 49.9 % | +5.5 % | 42/49 |
| CLK->Q fall_transition | 49 | 59.6 % | +5.2 % | 42/49 |
| setup_rising rise_constraint | 16 | 75.6 ps | +10.9 ps | 5/16 |
| setup_rising fall_constraint | 16 | 63.4 ps | +5.6 ps | 9/16 |
| hold_rising rise_constraint | 16 | 60.6 ps | +3.0 ps | 7/16 |
| hold_rising fall_constraint | 16 | 121.0 ps | +19.3 ps | 8/16 |
| min_pulse_width rise_constraint | 4 | 3526.0 ps | -1433.8 ps | 0/4 |
| min_pulse_width fall_constraint | 4 | 3657.6 ps | -1505.2 ps | 1/4 |

### CLK->Q cell_rise

ours / kit, ns, rows = first index, columns = second index

```
  0.1601/  0.1563    0.2265/  0.2216    0.2697/  0.2649    0.3407/  0.3366    0.4597/  0.4562    0.6578/  0.6553    0.9881/  0.9873
  0.1959/  0.1938    0.2605/  0.2596    0.3036/  0.3031    0.3746/  0.3746    0.4935/  0.4941    0.6917/  0.6936    1.0219/  1.0251
  0.2231/  0.2196    0.2881/  0.2852    0.3311/  0.3286    0.4022/  0.4001    0.5211/  0.5198    0.7193/  0.7188    1.0495/  1.0526
  0.2631/  0.2580    0.3281/  0.3237    0.3712/  0.3672    0.4422/  0.4386    0.5612/  0.5581    0.7593/  0.7572    1.0896/  1.0891
  0.3212/  0.3134    0.3860/  0.3790    0.4291/  0.4224    0.5001/  0.4940    0.6191/  0.6135    0.8172/  0.8126    1.1475/  1.1444
  0.4018/  0.3896    0.4669/  0.4553    0.5099/  0.4988    0.5810/  0.5702    0.6999/  0.6898    0.8981/  0.8890    1.2284/  1.2207
  0.5124/  0.4925    0.5790/  0.5585    0.6222/  0.6019    0.6934/  0.6734    0.8123/  0.7930    1.0105/  0.9922    1.3407/  1.3240
```

### CLK->Q cell_fall

ours / kit, ns, rows = first index, columns = second index

```
  0.1438/  0.1543    0.1966/  0.2089    0.2311/  0.2439    0.2877/  0.3010    0.3824/  0.3964    0.5401/  0.5553    0.8030/  0.8200
  0.1771/  0.1918    0.2301/  0.2468    0.2645/  0.2815    0.3211/  0.3386    0.4158/  0.4341    0.5736/  0.5935    0.8364/  0.8579
  0.2039/  0.2172    0.2577/  0.2721    0.2921/  0.3068    0.3487/  0.3639    0.4434/  0.4593    0.6011/  0.6183    0.8640/  0.8832
  0.2427/  0.2537    0.2959/  0.3086    0.3303/  0.3434    0.3868/  0.4005    0.4815/  0.4959    0.6393/  0.6548    0.9022/  0.9196
  0.2940/  0.3045    0.3482/  0.3595    0.3826/  0.3943    0.4391/  0.4513    0.5338/  0.5467    0.6916/  0.7057    0.9545/  0.9705
  0.3637/  0.3732    0.4166/  0.4281    0.4510/  0.4629    0.5076/  0.5200    0.6023/  0.6154    0.7600/  0.7743    1.0229/  1.0392
  0.4509/  0.4603    0.5051/  0.5152    0.5394/  0.5499    0.5961/  0.6070    0.6908/  0.7025    0.8486/  0.8615    1.1114/  1.1263
```

### CLK->Q rise_transition

ours / kit, ns, rows = first index, columns = second index

```
  0.0257/  0.0172    0.1025/  0.1031    0.1645/  0.1655    0.2676/  0.2690    0.4400/  0.4423    0.7276/  0.7317    1.2069/  1.2138
  0.0251/  0.0172    0.1030/  0.1031    0.1649/  0.1655    0.2675/  0.2690    0.4399/  0.4431    0.7275/  0.7320    1.2069/  1.2139
  0.0236/  0.0172    0.1031/  0.1031    0.1649/  0.1655    0.2673/  0.2690    0.4399/  0.4431    0.7275/  0.7320    1.2069/  1.2158
  0.0235/  0.0172    0.1028/  0.1031    0.1645/  0.1655    0.2676/  0.2690    0.4400/  0.4431    0.7276/  0.7320    1.2069/  1.2158
  0.0254/  0.0174    0.1031/  0.1031    0.1649/  0.1655    0.2676/  0.2690    0.4400/  0.4431    0.7276/  0.7320    1.2069/  1.2158
  0.0260/  0.0180    0.1031/  0.1031    0.1650/  0.1655    0.2675/  0.2690    0.4400/  0.4431    0.7276/  0.7320    1.2069/  1.2158
  0.0250/  0.0192    0.1032/  0.1033    0.1648/  0.1656    0.2676/  0.2690    0.4399/  0.4431    0.7276/  0.7320    1.2069/  1.2158
```

### CLK->Q fall_transition

ours / kit, ns, rows = first index, columns = second index

```
  0.0215/  0.0146    0.0780/  0.0787    0.1239/  0.1250    0.2001/  0.2020    0.3283/  0.3313    0.5417/  0.5469    0.8979/  0.9062
  0.0212/  0.0146    0.0781/  0.0787    0.1239/  0.1250    0.2001/  0.2020    0.3283/  0.3314    0.5417/  0.5475    0.8979/  0.9063
  0.0183/  0.0146    0.0786/  0.0787    0.1242/  0.1251    0.2003/  0.2021    0.3284/  0.3314    0.5418/  0.5475    0.8979/  0.9075
  0.0207/  0.0146    0.0784/  0.0787    0.1242/  0.1251    0.2004/  0.2021    0.3283/  0.3314    0.5420/  0.5475    0.8980/  0.9075
  0.0233/  0.0146    0.0786/  0.0787    0.1241/  0.1251    0.2001/  0.2021    0.3284/  0.3314    0.5419/  0.5475    0.8979/  0.9075
  0.0215/  0.0146    0.0780/  0.0787    0.1239/  0.1251    0.2001/  0.2021    0.3283/  0.3314    0.5418/  0.5475    0.8980/  0.9075
  0.0179/  0.0146    0.0787/  0.0787    0.1242/  0.1251    0.2003/  0.2021    0.3284/  0.3314    0.5419/  0.5475    0.8979/  0.9075
```

### setup_rising rise_constraint

ours / kit, ns, rows = first index, columns = second index

```
  0.1184/  0.1125    0.0507/  0.0402    0.0000/  0.0016   -0.0741/ -0.0369
  0.2788/  0.2743    0.1877/  0.1859    0.1675/  0.1406    0.0863/  0.0984
  0.4363/  0.3945    0.3349/  0.2999    0.2223/  0.2482    0.2092/  0.1993
  0.5928/  0.5173    0.4315/  0.4129    0.4183/  0.3601    0.2701/  0.3070
```

### setup_rising fall_constraint

ours / kit, ns, rows = first index, columns = second index

```
  0.1184/  0.1125   -0.0000/ -0.0147   -0.0873/ -0.0910   -0.1482/ -0.1692
  0.3041/  0.2918    0.1877/  0.1681    0.1116/  0.0882   -0.0000/  0.0049
  0.4363/  0.4408    0.3349/  0.3235    0.2223/  0.2429    0.2092/  0.1597
  0.5928/  0.6036    0.5178/  0.4899    0.4183/  0.4137    0.2701/  0.3335
```

### hold_rising rise_constraint

ours / kit, ns, rows = first index, columns = second index

```
 -0.0526/ -0.0587   -0.0000/ -0.0052    0.0436/  0.0267    0.0741/  0.0612
 -0.1774/ -0.1944   -0.1501/ -0.1401   -0.1116/ -0.1066   -0.0863/ -0.0681
 -0.2182/ -0.2788   -0.2233/ -0.2370   -0.2223/ -0.1997   -0.2092/ -0.1597
 -0.2964/ -0.3554   -0.3452/ -0.3305   -0.3137/ -0.3007   -0.2701/ -0.2597
```

### hold_rising fall_constraint

ours / kit, ns, rows = first index, columns = second index

```
 -0.0132/ -0.0342    0.0760/  0.0696    0.1309/  0.1347    0.2223/  0.2123
 -0.1774/ -0.1919   -0.0751/ -0.0942    0.0000/ -0.0253    0.0863/  0.0556
 -0.2182/ -0.3019   -0.2233/ -0.2265   -0.1482/ -0.1619   -0.1046/ -0.0835
 -0.2964/ -0.4174   -0.3452/ -0.3662   -0.3137/ -0.3120   -0.2701/ -0.2361
```

### min_pulse_width rise_constraint

ours / kit, ns, rows = first index, columns = second index

```
  0.0824/  0.0926    0.2752/  0.8521    0.4627/  2.0850    0.6122/  4.1382
```

### min_pulse_width fall_constraint

ours / kit, ns, rows = first index, columns = second index

```
  0.1333/  0.1311    0.2451/  0.8521    0.3265/  2.0850    0.4806/  4.1382
```

## Reading (written by hand from the tables above)

- CLK->Q delay agrees with the kit's Liberty within 10 % at all 98 points: the delay bench measures what the kit's does.
- Transitions differ by up to ~50-60 % at isolated points (the smallest-load column, where 20-80 % transitions of ~15-30 ps meet the 20 ps maximum time step): not yet trusted at 1 fF.
- Setup and hold do NOT meet the 10 % bar. The sweep (8 copies coarse, 8 fine) often falls back to the coarse bracket, so constraint values are quantised to the coarse grid (tens of ps; many values are exact grid midpoints such as 0). Fix: a third (bisection) pass or more copies per pass; characterisation cost then grows.
- Minimum pulse width uses a different convention from the kit (ours: 50 %-50 % width of a possibly clipped pulse; the kit's grows as about 1.65 x the slew, i.e. a full-swing pulse): not comparable as measured.
