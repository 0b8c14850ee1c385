* power-up breakpoints of the thd and dr decks on ihp-sg13g2, written by benches/power_up_breakpoints.py
* While the supply ramps, every thick-oxide device sits in deep sub-threshold and ngspice's step control
* on the thd deck ended in "Timestep too small" at 9 of 21 points. A source of 0 V with a corner every
* 40 us over the ramp and the following 10 ms caps the step there, and leaves the figures of the points
* that ran without it unchanged within 0.1%.
Vbreak nbreak 0 PWL(0u 0 40u 0 80u 0 120u 0 160u 0 200u 0 240u 0 280u 0 320u 0 360u 0
+ 400u 0 440u 0 480u 0 520u 0 560u 0 600u 0 640u 0 680u 0 720u 0 760u 0
+ 800u 0 840u 0 880u 0 920u 0 960u 0 1000u 0 1040u 0 1080u 0 1120u 0 1160u 0
+ 1200u 0 1240u 0 1280u 0 1320u 0 1360u 0 1400u 0 1440u 0 1480u 0 1520u 0 1560u 0
+ 1600u 0 1640u 0 1680u 0 1720u 0 1760u 0 1800u 0 1840u 0 1880u 0 1920u 0 1960u 0
+ 2000u 0 2040u 0 2080u 0 2120u 0 2160u 0 2200u 0 2240u 0 2280u 0 2320u 0 2360u 0
+ 2400u 0 2440u 0 2480u 0 2520u 0 2560u 0 2600u 0 2640u 0 2680u 0 2720u 0 2760u 0
+ 2800u 0 2840u 0 2880u 0 2920u 0 2960u 0 3000u 0 3040u 0 3080u 0 3120u 0 3160u 0
+ 3200u 0 3240u 0 3280u 0 3320u 0 3360u 0 3400u 0 3440u 0 3480u 0 3520u 0 3560u 0
+ 3600u 0 3640u 0 3680u 0 3720u 0 3760u 0 3800u 0 3840u 0 3880u 0 3920u 0 3960u 0
+ 4000u 0 4040u 0 4080u 0 4120u 0 4160u 0 4200u 0 4240u 0 4280u 0 4320u 0 4360u 0
+ 4400u 0 4440u 0 4480u 0 4520u 0 4560u 0 4600u 0 4640u 0 4680u 0 4720u 0 4760u 0
+ 4800u 0 4840u 0 4880u 0 4920u 0 4960u 0 5000u 0 5040u 0 5080u 0 5120u 0 5160u 0
+ 5200u 0 5240u 0 5280u 0 5320u 0 5360u 0 5400u 0 5440u 0 5480u 0 5520u 0 5560u 0
+ 5600u 0 5640u 0 5680u 0 5720u 0 5760u 0 5800u 0 5840u 0 5880u 0 5920u 0 5960u 0
+ 6000u 0 6040u 0 6080u 0 6120u 0 6160u 0 6200u 0 6240u 0 6280u 0 6320u 0 6360u 0
+ 6400u 0 6440u 0 6480u 0 6520u 0 6560u 0 6600u 0 6640u 0 6680u 0 6720u 0 6760u 0
+ 6800u 0 6840u 0 6880u 0 6920u 0 6960u 0 7000u 0 7040u 0 7080u 0 7120u 0 7160u 0
+ 7200u 0 7240u 0 7280u 0 7320u 0 7360u 0 7400u 0 7440u 0 7480u 0 7520u 0 7560u 0
+ 7600u 0 7640u 0 7680u 0 7720u 0 7760u 0 7800u 0 7840u 0 7880u 0 7920u 0 7960u 0
+ 8000u 0 8040u 0 8080u 0 8120u 0 8160u 0 8200u 0 8240u 0 8280u 0 8320u 0 8360u 0
+ 8400u 0 8440u 0 8480u 0 8520u 0 8560u 0 8600u 0 8640u 0 8680u 0 8720u 0 8760u 0
+ 8800u 0 8840u 0 8880u 0 8920u 0 8960u 0 9000u 0 9040u 0 9080u 0 9120u 0 9160u 0
+ 9200u 0 9240u 0 9280u 0 9320u 0 9360u 0 9400u 0 9440u 0 9480u 0 9520u 0 9560u 0
+ 9600u 0 9640u 0 9680u 0 9720u 0 9760u 0 9800u 0 9840u 0 9880u 0 9920u 0 9960u 0
+ 10000u 0 10040u 0 10080u 0 10120u 0 10160u 0 10200u 0 10240u 0 10280u 0 10320u 0 10360u 0
+ 10400u 0 10440u 0 10480u 0 10520u 0 10560u 0 10600u 0 10640u 0 10680u 0 10720u 0 10760u 0
+ 10800u 0 10840u 0 10880u 0 10920u 0 10960u 0 11000u 0 11040u 0 11080u 0 11120u 0 11160u 0
+ 11200u 0 11240u 0 11280u 0 11320u 0 11360u 0 11400u 0 11440u 0 11480u 0 11520u 0 11560u 0
+ 11600u 0 11640u 0 11680u 0 11720u 0 11760u 0 11800u 0 11840u 0 11880u 0 11920u 0 11960u 0
+ 12000u 0 12040u 0 12080u 0 12120u 0 12160u 0 12200u 0 12240u 0 12280u 0 12320u 0 12360u 0
+ 12400u 0 12440u 0 12480u 0 12520u 0 12560u 0 12600u 0 12640u 0 12680u 0 12720u 0 12760u 0
+ 12800u 0 12840u 0 12880u 0 12920u 0 12960u 0 13000u 0 13040u 0 13080u 0 13120u 0 13160u 0
+ 13200u 0 13240u 0 13280u 0 13320u 0 13360u 0 13400u 0 13440u 0 13480u 0 13520u 0 13560u 0
+ 13600u 0 13640u 0 13680u 0 13720u 0 13760u 0 13800u 0 13840u 0 13880u 0 13920u 0 13960u 0
+ 14000u 0 14040u 0 14080u 0 14120u 0 14160u 0 14200u 0 14240u 0 14280u 0 14320u 0 14360u 0
+ 14400u 0 14440u 0 14480u 0 14520u 0 14560u 0 14600u 0 14640u 0 14680u 0 14720u 0 14760u 0
+ 14800u 0 14840u 0 14880u 0 14920u 0 14960u 0 15000u 0 15040u 0 15080u 0 15120u 0 15160u 0
+ 15200u 0 15240u 0 15280u 0 15320u 0 15360u 0 15400u 0 15440u 0 15480u 0 15520u 0 15560u 0
+ 15600u 0 15640u 0 15680u 0 15720u 0 15760u 0 15800u 0 15840u 0 15880u 0 15920u 0 15960u 0
+ 16000u 0 16040u 0 16080u 0 16120u 0 16160u 0 16200u 0 16240u 0 16280u 0 16320u 0 16360u 0
+ 16400u 0 16440u 0 16480u 0 16520u 0 16560u 0 16600u 0 16640u 0 16680u 0 16720u 0 16760u 0
+ 16800u 0 16840u 0 16880u 0 16920u 0 16960u 0 17000u 0 17040u 0 17080u 0 17120u 0 17160u 0
+ 17200u 0 17240u 0 17280u 0 17320u 0 17360u 0 17400u 0 17440u 0 17480u 0 17520u 0 17560u 0
+ 17600u 0 17640u 0 17680u 0 17720u 0 17760u 0 17800u 0 17840u 0 17880u 0 17920u 0 17960u 0
+ 18000u 0 18040u 0 18080u 0 18120u 0 18160u 0 18200u 0 18240u 0 18280u 0 18320u 0 18360u 0
+ 18400u 0 18440u 0 18480u 0 18520u 0 18560u 0 18600u 0 18640u 0 18680u 0 18720u 0 18760u 0
+ 18800u 0 18840u 0 18880u 0 18920u 0 18960u 0 19000u 0 19040u 0 19080u 0 19120u 0 19160u 0
+ 19200u 0 19240u 0 19280u 0 19320u 0 19360u 0 19400u 0 19440u 0 19480u 0 19520u 0 19560u 0
+ 19600u 0 19640u 0 19680u 0 19720u 0 19760u 0 19800u 0 19840u 0 19880u 0 19920u 0 19960u 0
+ 20000u 0)
Rbreak nbreak 0 1k
