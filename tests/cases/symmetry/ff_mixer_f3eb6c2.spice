* signoff's extraction of the layout of commit f3eb6c2, written by signoff extract signoff/mixer.toml ff_mixer
* ff_mixer, extracted by Magic
.subckt ff_mixer VCC GND RFP RFN LOP LON IFP IFN IREF
X0 GND GND GND rppd l=15.16u w=2u b=0
X1 ean xan GND rppd l=1u w=2u b=0
X2 GND GND GND rppd l=1u w=2u b=0
X3 IFN GND cap_cmim l=18.26u w=18.26u
X4 eap xap GND rppd l=1u w=2u b=0
X5 RFP xap cap_cmim l=57.74u w=57.74u
X6 RFN xan cap_cmim l=57.74u w=57.74u
X7 GND GND GND rppd l=1u w=2u b=0
X8 RFP xbp cap_cmim l=31.62u w=31.62u
X9 bn vb GND rppd l=15.16u w=2u b=0
X10 GND GND GND rppd l=12.85u w=2u b=0
X11 RFP xap cap_cmim l=57.74u w=57.74u
X12 eap xap GND rppd l=1u w=2u b=0
X13 net_n14_5_164_92 xbp GND rppd l=1u w=2u b=0
X14 ebp net_n14_5_164_92 GND rppd l=1u w=2u b=0
X15 vb GND cap_cmim l=57.74u w=57.74u
X16 RFP xap cap_cmim l=57.74u w=57.74u
X17 RFN xan cap_cmim l=57.74u w=57.74u
X18 IREF GND cap_cmim l=57.74u w=57.74u
X19 LON bn cap_cmim l=36.51u w=36.51u
X20 net_n8_5_164_92 xbn GND rppd l=1u w=2u b=0
X21 ebn net_n8_5_164_92 GND rppd l=1u w=2u b=0
X22 ev GND GND rppd l=12.85u w=2u b=0
X23 IREF GND cap_cmim l=57.74u w=57.74u
X24 RFN xbn cap_cmim l=31.62u w=31.62u
X25 bp vb GND rppd l=15.16u w=2u b=0
X26 IFP GND cap_cmim l=18.26u w=18.26u
X27 RFN xan cap_cmim l=57.74u w=57.74u
X28 IREF GND cap_cmim l=57.74u w=57.74u
X29 eap xap GND rppd l=1u w=2u b=0
X30 ean xan GND rppd l=1u w=2u b=0
X31 eap xap GND rppd l=1u w=2u b=0
X32 RFN xan cap_cmim l=57.74u w=57.74u
X33 IREF GND cap_cmim l=57.74u w=57.74u
X34 VCC vb GND rppd l=2.43u w=2u b=0
X35 RFP xap cap_cmim l=57.74u w=57.74u
X36 GND GND GND rppd l=12.85u w=2u b=0
X37 GND GND GND rppd l=15.16u w=2u b=0
X38 ean xan GND rppd l=1u w=2u b=0
X39 LOP bp cap_cmim l=36.51u w=36.51u
X40 ean xan GND rppd l=1u w=2u b=0
X41 eap IREF GND GND npn13g2 nx=1
X42 eap IREF GND GND npn13g2 nx=1
X43 eap IREF GND GND npn13g2 nx=1
X44 eap IREF GND GND npn13g2 nx=1
X45 eap IREF GND GND npn13g2 nx=1
X46 eap IREF GND GND npn13g2 nx=1
X47 eap IREF GND GND npn13g2 nx=1
X48 eap IREF GND GND npn13g2 nx=1
X49 eap IREF GND GND npn13g2 nx=1
X50 eap IREF GND GND npn13g2 nx=1
X51 eap IREF GND GND npn13g2 nx=1
X52 eap IREF GND GND npn13g2 nx=1
X53 eap IREF GND GND npn13g2 nx=1
X54 ean IREF GND GND npn13g2 nx=1
X55 ean IREF GND GND npn13g2 nx=1
X56 ean IREF GND GND npn13g2 nx=1
X57 ean IREF GND GND npn13g2 nx=1
X58 ean IREF GND GND npn13g2 nx=1
X59 ean IREF GND GND npn13g2 nx=1
X60 ean IREF GND GND npn13g2 nx=1
X61 ean IREF GND GND npn13g2 nx=1
X62 ean IREF GND GND npn13g2 nx=1
X63 ean IREF GND GND npn13g2 nx=1
X64 ean IREF GND GND npn13g2 nx=1
X65 ean IREF GND GND npn13g2 nx=1
X66 ean IREF GND GND npn13g2 nx=1
XQR IREF IREF GND GND npn13g2 nx=1
XQA3 IFP bn ean GND npn13g2 nx=4
XQA2 IFN bn eap GND npn13g2 nx=4
XQB4 IFP bp ebn GND npn13g2 nx=1
XQB2 IFP bn ebp GND npn13g2 nx=1
XQV vb vb ev GND npn13g2 nx=1
XQB3 IFN bn ebn GND npn13g2 nx=1
XQB1 IFN bp ebp GND npn13g2 nx=1
XQA4 IFN bp ean GND npn13g2 nx=4
XQA1 IFP bp eap GND npn13g2 nx=4
XTB2 ebn IREF GND GND npn13g2 nx=1
XTB1 ebp IREF GND GND npn13g2 nx=1
Cw0 GND IFN 3.74075e-14
Cw1 GND IFP 3.77895e-14
Cw2 GND IREF 9.12729e-14
Cw3 GND LON 3.30533e-14
Cw4 GND LOP 3.32197e-14
Cw5 GND RFN 2.97543e-14
Cw6 GND RFP 2.82311e-14
Cw7 GND VCC 7.64387e-15
Cw8 GND bn 3.42851e-14
Cw9 GND bp 3.53064e-14
Cw10 GND ean 3.13834e-14
Cw11 GND eap 3.8652e-14
Cw12 GND ebn 2.46013e-14
Cw13 GND ebp 1.37804e-14
Cw14 GND ev 8.20744e-15
Cw15 GND net_0_5_163_92 2.3448e-16
Cw16 GND net_12_5_163_92 2.3538e-16
Cw17 GND net_15_5_163_92 2.3798e-16
Cw18 GND net_18_5_163_92 3.7395e-16
Cw19 GND net_3_5_163_92 2.3448e-16
Cw20 GND net_6_5_163_92 2.3448e-16
Cw21 GND net_9_5_163_92 2.3448e-16
Cw22 GND net_n11_5_163_92 2.3448e-16
Cw23 GND net_n137_103_1 6.4226e-16
Cw24 GND net_n14_5_163_92 2.3448e-16
Cw25 GND net_n14_5_164_92 7.53524e-15
Cw26 GND net_n152_55_81_41 3.65336e-15
Cw27 GND net_n159_25_81_41 3.43686e-15
Cw28 GND net_n165_95_81_41 3.5841e-15
Cw29 GND net_n17_5_163_92 2.3448e-16
Cw30 GND net_n20_5_163_92 3.5692e-16
Cw31 GND net_n2_5_163_92 2.3448e-16
Cw32 GND net_n5_5_163_92 2.3448e-16
Cw33 GND net_n69_165 4.19843e-15
Cw34 GND net_n72_165 3.60779e-15
Cw35 GND net_n75_165 3.57752e-15
Cw36 GND net_n78_165 3.9402e-15
Cw37 GND net_n8_5_163_92 2.3448e-16
Cw38 GND net_n8_5_164_92 1.45253e-14
Cw39 GND vb 3.51913e-14
Cw40 GND xan 1.2384e-13
Cw41 GND xap 1.2183e-13
Cw42 GND xbn 1.70045e-14
Cw43 GND xbp 1.4888e-14
Cw44 IFN IFP 3.88185e-15
Cw45 IFN IREF 5.3272e-16
Cw46 IFN bn 1.9773e-16
Cw47 IFN bp 2.2389e-16
Cw48 IFN ean 2.94552e-15
Cw49 IFN eap 1.53557e-15
Cw50 IFN ebn 3.101e-16
Cw51 IFN ebp 3.0453e-16
Cw52 IFP bn 2.2525e-16
Cw53 IFP bp 3.2934e-16
Cw54 IFP ean 1.63732e-15
Cw55 IFP eap 2.64144e-15
Cw56 IFP ebn 3.01e-16
Cw57 IFP ebp 3.0708e-16
Cw58 IREF RFN 4.1299e-16
Cw59 IREF RFP 2.7659e-16
Cw60 IREF ean 2.2089e-16
Cw61 IREF eap 2.28e-16
Cw62 IREF ebn 1.879e-17
Cw63 IREF ebp 1.902e-17
Cw64 IREF xan 5.2783e-16
Cw65 IREF xap 3.0262e-16
Cw66 IREF xbn 3.87e-18
Cw67 LON LOP 5.62826e-15
Cw68 LON bn 3.39037e-15
Cw69 LON bp 1.12e-16
Cw70 LOP bn 7.281e-17
Cw71 LOP bp 3.19553e-15
Cw72 RFN RFP 5.568e-16
Cw73 RFN ean 1.3507e-16
Cw74 RFN eap 8.029e-17
Cw75 RFN ebn 1.5474e-16
Cw76 RFN ebp 1.2585e-16
Cw77 RFN net_n14_5_164_92 1.37e-18
Cw78 RFN net_n8_5_164_92 1.37e-18
Cw79 RFN xan 1.93235e-14
Cw80 RFN xap 1.02e-18
Cw81 RFN xbn 2.74652e-15
Cw82 RFP bn 9.106e-17
Cw83 RFP bp 2.2082e-16
Cw84 RFP ean 1.2003e-16
Cw85 RFP eap 8.788e-17
Cw86 RFP ebn 1.5474e-16
Cw87 RFP ebp 1.2585e-16
Cw88 RFP net_n14_5_164_92 1.37e-18
Cw89 RFP net_n69_165 2.506e-17
Cw90 RFP net_n8_5_164_92 1.37e-18
Cw91 RFP vb 1.60739e-15
Cw92 RFP xan 1.02e-18
Cw93 RFP xap 1.93235e-14
Cw94 RFP xbp 2.74652e-15
Cw95 VCC ev 1.351e-17
Cw96 VCC net_n137_103_1 7.195e-17
Cw97 VCC vb 3.5936e-16
Cw98 bn bp 1.01467e-14
Cw99 bn ean 8.616e-16
Cw100 bn eap 2.12474e-15
Cw101 bn ebn 2.6541e-16
Cw102 bn ebp 6.3777e-16
Cw103 bn net_n69_165 1.2e-17
Cw104 bn net_n72_165 8.109e-17
Cw105 bn xbp 7.673e-17
Cw106 bp ean 1.26673e-15
Cw107 bp eap 2.91442e-15
Cw108 bp ebn 3.4101e-16
Cw109 bp ebp 1.31974e-15
Cw110 bp net_n69_165 6.8e-17
Cw111 bp net_n72_165 3.903e-17
Cw112 bp net_n75_165 1.2012e-16
Cw113 bp net_n78_165 3.903e-17
Cw114 bp xbp 4.2135e-16
Cw115 ean eap 2.61281e-14
Cw116 ean ebn 4.36318e-15
Cw117 ean ebp 2.37042e-14
Cw118 ean net_0_5_163_92 5.386e-17
Cw119 ean net_12_5_163_92 2.57e-18
Cw120 ean net_3_5_163_92 1.634e-17
Cw121 ean net_6_5_163_92 4.44e-18
Cw122 ean net_9_5_163_92 5.859e-17
Cw123 ean net_n11_5_163_92 5.386e-17
Cw124 ean net_n14_5_164_92 7.00829e-15
Cw125 ean net_n2_5_163_92 5.386e-17
Cw126 ean net_n8_5_164_92 3.64531e-15
Cw127 ean xan 9.1992e-16
Cw128 ean xap 3.9698e-16
Cw129 ean xbn 2.1736e-16
Cw130 ean xbp 2.1745e-16
Cw131 eap ebn 1.89694e-15
Cw132 eap ebp 3.90832e-15
Cw133 eap net_0_5_163_92 1.47e-17
Cw134 eap net_12_5_163_92 1.47e-17
Cw135 eap net_15_5_163_92 6.856e-17
Cw136 eap net_18_5_163_92 1.47e-17
Cw137 eap net_3_5_163_92 6.856e-17
Cw138 eap net_6_5_163_92 1.47e-17
Cw139 eap net_9_5_163_92 1.47e-17
Cw140 eap net_n11_5_163_92 1.944e-17
Cw141 eap net_n14_5_163_92 1.728e-17
Cw142 eap net_n14_5_164_92 6.22138e-15
Cw143 eap net_n17_5_163_92 6.856e-17
Cw144 eap net_n20_5_163_92 1.47e-17
Cw145 eap net_n2_5_163_92 1.47e-17
Cw146 eap net_n5_5_163_92 8.864e-17
Cw147 eap net_n8_5_163_92 1.914e-17
Cw148 eap net_n8_5_164_92 1.81089e-15
Cw149 eap xan 3.3164e-16
Cw150 eap xap 1.71169e-15
Cw151 eap xbn 2.6888e-16
Cw152 eap xbp 2.2156e-16
Cw153 ebn ebp 1.96921e-14
Cw154 ebn net_0_5_163_92 1.618e-17
Cw155 ebn net_3_5_163_92 3.9e-18
Cw156 ebn net_6_5_163_92 5.386e-17
Cw157 ebn net_n14_5_164_92 8.3889e-16
Cw158 ebn net_n2_5_163_92 2.5e-18
Cw159 ebn net_n8_5_164_92 4.86577e-15
Cw160 ebn xan 3.7573e-16
Cw161 ebn xap 2.9665e-16
Cw162 ebn xbn 3.3027e-16
Cw163 ebn xbp 3.3016e-16
Cw164 ebp net_0_5_163_92 2.5e-18
Cw165 ebp net_12_5_163_92 5.386e-17
Cw166 ebp net_n14_5_164_92 9.3988e-16
Cw167 ebp net_n2_5_163_92 1.618e-17
Cw168 ebp net_n5_5_163_92 3.9e-18
Cw169 ebp net_n8_5_164_92 4.96221e-15
Cw170 ebp xan 3.1309e-16
Cw171 ebp xap 3.0647e-16
Cw172 ebp xbn 1.9832e-16
Cw173 ebp xbp 1.9783e-16
Cw174 ev net_n152_55_81_41 3.903e-17
Cw175 ev net_n159_25_81_41 1.2894e-16
Cw176 ev net_n165_95_81_41 3.903e-17
Cw177 ev vb 8.0594e-16
Cw178 net_0_5_163_92 net_3_5_163_92 1.196e-17
Cw179 net_0_5_163_92 net_n2_5_163_92 1.196e-17
Cw180 net_0_5_163_92 net_n8_5_164_92 3.44e-18
Cw181 net_0_5_163_92 xan 5.386e-17
Cw182 net_0_5_163_92 xap 1.47e-17
Cw183 net_12_5_163_92 net_15_5_163_92 1.196e-17
Cw184 net_12_5_163_92 net_9_5_163_92 1.196e-17
Cw185 net_12_5_163_92 net_n14_5_164_92 5.386e-17
Cw186 net_12_5_163_92 net_n8_5_164_92 3.44e-18
Cw187 net_12_5_163_92 xap 1.47e-17
Cw188 net_15_5_163_92 net_18_5_163_92 1.196e-17
Cw189 net_15_5_163_92 xap 6.856e-17
Cw190 net_18_5_163_92 xap 1.47e-17
Cw191 net_3_5_163_92 net_6_5_163_92 1.196e-17
Cw192 net_3_5_163_92 net_n8_5_164_92 8.04e-18
Cw193 net_3_5_163_92 xap 6.856e-17
Cw194 net_6_5_163_92 net_9_5_163_92 1.196e-17
Cw195 net_6_5_163_92 net_n8_5_164_92 7.48e-17
Cw196 net_6_5_163_92 xap 1.47e-17
Cw197 net_9_5_163_92 net_n8_5_164_92 8.04e-18
Cw198 net_9_5_163_92 xan 6.059e-17
Cw199 net_9_5_163_92 xap 1.47e-17
Cw200 net_n11_5_163_92 net_n14_5_163_92 1.196e-17
Cw201 net_n11_5_163_92 net_n14_5_164_92 8.04e-18
Cw202 net_n11_5_163_92 net_n8_5_163_92 1.196e-17
Cw203 net_n11_5_163_92 xan 5.386e-17
Cw204 net_n11_5_163_92 xap 3.307e-17
Cw205 net_n137_103_1 vb 1.0185e-16
Cw206 net_n14_5_163_92 net_n14_5_164_92 5.729e-17
Cw207 net_n14_5_163_92 net_n17_5_163_92 1.196e-17
Cw208 net_n14_5_163_92 xap 1.47e-17
Cw209 net_n14_5_163_92 xbp 5.386e-17
Cw210 net_n14_5_164_92 net_n2_5_163_92 3.44e-18
Cw211 net_n14_5_164_92 net_n5_5_163_92 8.04e-18
Cw212 net_n14_5_164_92 net_n8_5_163_92 2.095e-17
Cw213 net_n14_5_164_92 net_n8_5_164_92 1.94239e-15
Cw214 net_n14_5_164_92 xan 6.13518e-15
Cw215 net_n14_5_164_92 xap 1.87232e-15
Cw216 net_n14_5_164_92 xbn 4.50554e-15
Cw217 net_n14_5_164_92 xbp 1.00447e-15
Cw218 net_n152_55_81_41 net_n159_25_81_41 3.219e-17
Cw219 net_n159_25_81_41 net_n165_95_81_41 3.219e-17
Cw220 net_n17_5_163_92 net_n20_5_163_92 1.196e-17
Cw221 net_n17_5_163_92 xap 6.856e-17
Cw222 net_n20_5_163_92 xap 1.47e-17
Cw223 net_n20_5_163_92 xbp 1.372e-17
Cw224 net_n2_5_163_92 net_n5_5_163_92 1.196e-17
Cw225 net_n2_5_163_92 xan 5.386e-17
Cw226 net_n2_5_163_92 xap 1.47e-17
Cw227 net_n5_5_163_92 net_n8_5_163_92 1.196e-17
Cw228 net_n5_5_163_92 xap 6.856e-17
Cw229 net_n69_165 net_n72_165 1.8133e-16
Cw230 net_n69_165 vb 4.063e-17
Cw231 net_n69_165 xbp 3.663e-17
Cw232 net_n72_165 net_n75_165 1.8133e-16
Cw233 net_n72_165 vb 1.2908e-16
Cw234 net_n75_165 net_n78_165 1.8133e-16
Cw235 net_n75_165 vb 1.4245e-16
Cw236 net_n78_165 vb 1.7928e-16
Cw237 net_n8_5_163_92 net_n8_5_164_92 5.386e-17
Cw238 net_n8_5_163_92 xap 1.607e-17
Cw239 net_n8_5_163_92 xbn 5.386e-17
Cw240 net_n8_5_164_92 xan 2.65203e-15
Cw241 net_n8_5_164_92 xap 1.55679e-15
Cw242 net_n8_5_164_92 xbn 4.78731e-15
Cw243 net_n8_5_164_92 xbp 8.9274e-16
Cw244 vb xap 7.439e-17
Cw245 vb xbp 1.078e-17
Cw246 xan xap 3.34982e-15
Cw247 xan xbn 2.00703e-15
Cw248 xan xbp 6.75724e-15
Cw249 xap xbn 1.19573e-15
Cw250 xap xbp 5.1448e-15
Cw251 xbn xbp 5.7166e-16
Rfloat0 net_0_5_163_92 0 1e15
Rfloat1 net_12_5_163_92 0 1e15
Rfloat2 net_15_5_163_92 0 1e15
Rfloat3 net_18_5_163_92 0 1e15
Rfloat4 net_3_5_163_92 0 1e15
Rfloat5 net_6_5_163_92 0 1e15
Rfloat6 net_9_5_163_92 0 1e15
Rfloat7 net_n11_5_163_92 0 1e15
Rfloat8 net_n137_103_1 0 1e15
Rfloat9 net_n14_5_163_92 0 1e15
Rfloat10 net_n152_55_81_41 0 1e15
Rfloat11 net_n159_25_81_41 0 1e15
Rfloat12 net_n165_95_81_41 0 1e15
Rfloat13 net_n17_5_163_92 0 1e15
Rfloat14 net_n20_5_163_92 0 1e15
Rfloat15 net_n2_5_163_92 0 1e15
Rfloat16 net_n5_5_163_92 0 1e15
Rfloat17 net_n69_165 0 1e15
Rfloat18 net_n72_165 0 1e15
Rfloat19 net_n75_165 0 1e15
Rfloat20 net_n78_165 0 1e15
Rfloat21 net_n8_5_163_92 0 1e15
.ends ff_mixer
