* FINE CODE FROM THE PARAMETER fine, thermometer levels through 1 kohm
vf62 f62_src 0 {vdd*(fine>62)}
rf62 f62_src f62 1k
vf61 f61_src 0 {vdd*(fine>61)}
rf61 f61_src f61 1k
vf60 f60_src 0 {vdd*(fine>60)}
rf60 f60_src f60 1k
vf59 f59_src 0 {vdd*(fine>59)}
rf59 f59_src f59 1k
vf58 f58_src 0 {vdd*(fine>58)}
rf58 f58_src f58 1k
vf57 f57_src 0 {vdd*(fine>57)}
rf57 f57_src f57 1k
vf56 f56_src 0 {vdd*(fine>56)}
rf56 f56_src f56 1k
vf55 f55_src 0 {vdd*(fine>55)}
rf55 f55_src f55 1k
vf54 f54_src 0 {vdd*(fine>54)}
rf54 f54_src f54 1k
vf53 f53_src 0 {vdd*(fine>53)}
rf53 f53_src f53 1k
vf52 f52_src 0 {vdd*(fine>52)}
rf52 f52_src f52 1k
vf51 f51_src 0 {vdd*(fine>51)}
rf51 f51_src f51 1k
vf50 f50_src 0 {vdd*(fine>50)}
rf50 f50_src f50 1k
vf49 f49_src 0 {vdd*(fine>49)}
rf49 f49_src f49 1k
vf48 f48_src 0 {vdd*(fine>48)}
rf48 f48_src f48 1k
vf47 f47_src 0 {vdd*(fine>47)}
rf47 f47_src f47 1k
vf46 f46_src 0 {vdd*(fine>46)}
rf46 f46_src f46 1k
vf45 f45_src 0 {vdd*(fine>45)}
rf45 f45_src f45 1k
vf44 f44_src 0 {vdd*(fine>44)}
rf44 f44_src f44 1k
vf43 f43_src 0 {vdd*(fine>43)}
rf43 f43_src f43 1k
vf42 f42_src 0 {vdd*(fine>42)}
rf42 f42_src f42 1k
vf41 f41_src 0 {vdd*(fine>41)}
rf41 f41_src f41 1k
vf40 f40_src 0 {vdd*(fine>40)}
rf40 f40_src f40 1k
vf39 f39_src 0 {vdd*(fine>39)}
rf39 f39_src f39 1k
vf38 f38_src 0 {vdd*(fine>38)}
rf38 f38_src f38 1k
vf37 f37_src 0 {vdd*(fine>37)}
rf37 f37_src f37 1k
vf36 f36_src 0 {vdd*(fine>36)}
rf36 f36_src f36 1k
vf35 f35_src 0 {vdd*(fine>35)}
rf35 f35_src f35 1k
vf34 f34_src 0 {vdd*(fine>34)}
rf34 f34_src f34 1k
vf33 f33_src 0 {vdd*(fine>33)}
rf33 f33_src f33 1k
vf32 f32_src 0 {vdd*(fine>32)}
rf32 f32_src f32 1k
vf31 f31_src 0 {vdd*(fine>31)}
rf31 f31_src f31 1k
vf30 f30_src 0 {vdd*(fine>30)}
rf30 f30_src f30 1k
vf29 f29_src 0 {vdd*(fine>29)}
rf29 f29_src f29 1k
vf28 f28_src 0 {vdd*(fine>28)}
rf28 f28_src f28 1k
vf27 f27_src 0 {vdd*(fine>27)}
rf27 f27_src f27 1k
vf26 f26_src 0 {vdd*(fine>26)}
rf26 f26_src f26 1k
vf25 f25_src 0 {vdd*(fine>25)}
rf25 f25_src f25 1k
vf24 f24_src 0 {vdd*(fine>24)}
rf24 f24_src f24 1k
vf23 f23_src 0 {vdd*(fine>23)}
rf23 f23_src f23 1k
vf22 f22_src 0 {vdd*(fine>22)}
rf22 f22_src f22 1k
vf21 f21_src 0 {vdd*(fine>21)}
rf21 f21_src f21 1k
vf20 f20_src 0 {vdd*(fine>20)}
rf20 f20_src f20 1k
vf19 f19_src 0 {vdd*(fine>19)}
rf19 f19_src f19 1k
vf18 f18_src 0 {vdd*(fine>18)}
rf18 f18_src f18 1k
vf17 f17_src 0 {vdd*(fine>17)}
rf17 f17_src f17 1k
vf16 f16_src 0 {vdd*(fine>16)}
rf16 f16_src f16 1k
vf15 f15_src 0 {vdd*(fine>15)}
rf15 f15_src f15 1k
vf14 f14_src 0 {vdd*(fine>14)}
rf14 f14_src f14 1k
vf13 f13_src 0 {vdd*(fine>13)}
rf13 f13_src f13 1k
vf12 f12_src 0 {vdd*(fine>12)}
rf12 f12_src f12 1k
vf11 f11_src 0 {vdd*(fine>11)}
rf11 f11_src f11 1k
vf10 f10_src 0 {vdd*(fine>10)}
rf10 f10_src f10 1k
vf9 f9_src 0 {vdd*(fine>9)}
rf9 f9_src f9 1k
vf8 f8_src 0 {vdd*(fine>8)}
rf8 f8_src f8 1k
vf7 f7_src 0 {vdd*(fine>7)}
rf7 f7_src f7 1k
vf6 f6_src 0 {vdd*(fine>6)}
rf6 f6_src f6 1k
vf5 f5_src 0 {vdd*(fine>5)}
rf5 f5_src f5 1k
vf4 f4_src 0 {vdd*(fine>4)}
rf4 f4_src f4 1k
vf3 f3_src 0 {vdd*(fine>3)}
rf3 f3_src f3 1k
vf2 f2_src 0 {vdd*(fine>2)}
rf2 f2_src f2 1k
vf1 f1_src 0 {vdd*(fine>1)}
rf1 f1_src f1 1k
vf0 f0_src 0 {vdd*(fine>0)}
rf0 f0_src f0 1k
