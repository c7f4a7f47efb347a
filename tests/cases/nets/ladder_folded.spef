// written by arwire cases --seed 1
// ladder ladder_folded; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge, folded back on itself; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "ladder_folded"
*DATE "none"
*VENDOR "arwire"
*PROGRAM "arwire"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET ladder_folded 0.08829500779059611
*CONN
*I ladder_folded_drv:Y O
*I ladder_folded_ld1:A I
*CAP
1 ladder_folded_drv:Y 1.3311093350044146e-05
2 ladder_folded:1 2.7430855909706777e-05
3 ladder_folded:2 2.620372388638278e-05
4 ladder_folded:3 2.1653515927364335e-05
5 ladder_folded:4 2.0163390154392463e-05
6 ladder_folded:5 2.763912658066659e-05
7 ladder_folded:6 2.5340057524722427e-05
8 ladder_folded:7 2.589940416985525e-05
9 ladder_folded:8 3.248955733207726e-05
10 ladder_folded:9 2.5055625934256642e-05
11 ladder_folded:10 2.3674051195123357e-05
12 ladder_folded:11 2.3924769337895155e-05
13 ladder_folded:12 2.0848898276443193e-05
14 ladder_folded:13 2.2301793704338346e-05
15 ladder_folded:14 1.7986806418151043e-05
16 ladder_folded:15 1.7865775890918205e-05
17 ladder_folded:16 2.9161317697264093e-05
18 ladder_folded:17 2.6699558506939742e-05
19 ladder_folded:18 2.4057116619538286e-05
20 ladder_folded:19 2.59181506729901e-05
21 ladder_folded:20 1.954288616413931e-05
22 ladder_folded:21 2.5010565932186533e-05
23 ladder_folded:22 2.273396625028647e-05
24 ladder_folded:23 1.5618697347419906e-05
25 ladder_folded:24 2.7237452101399422e-05
26 ladder_folded:25 2.6748165667389805e-05
27 ladder_folded:26 2.4973986138842724e-05
28 ladder_folded:27 2.9037792214264993e-05
29 ladder_folded:28 2.8529026607000373e-05
30 ladder_folded:29 2.8820437585813123e-05
31 ladder_folded:30 2.3576034479485174e-05
32 ladder_folded:31 2.5119419792510118e-05
33 ladder_folded:32 2.1142252279666404e-05
34 ladder_folded:33 1.7428127448597767e-05
35 ladder_folded:34 2.151362460020115e-05
36 ladder_folded:35 2.1871592698239766e-05
37 ladder_folded:36 1.898246864497545e-05
38 ladder_folded:37 1.5971109056814503e-05
39 ladder_folded:38 2.1110137089057035e-05
40 ladder_folded:39 2.3065079352336676e-05
41 ladder_folded:40 2.5781148917256862e-05
42 ladder_folded:41 2.83524612501799e-05
43 ladder_folded:42 2.9175906822219177e-05
44 ladder_folded:43 3.068088487897507e-05
45 ladder_folded:44 2.7611844309335283e-05
46 ladder_folded:45 2.2350804609860717e-05
47 ladder_folded:46 2.4491168960091435e-05
48 ladder_folded:47 2.4061196062603736e-05
49 ladder_folded:48 1.5691358776417066e-05
50 ladder_folded:49 2.410907699518058e-05
51 ladder_folded:50 2.9607352299611436e-05
52 ladder_folded:51 2.737195982933259e-05
53 ladder_folded:52 2.7244340278003686e-05
54 ladder_folded:53 2.5324267134381185e-05
55 ladder_folded:54 1.9464836792020338e-05
56 ladder_folded:55 1.4439900937367463e-05
57 ladder_folded:56 2.2020104056896152e-05
58 ladder_folded:57 2.655985823248195e-05
59 ladder_folded:58 2.0454332751023124e-05
60 ladder_folded:59 2.4966805552002102e-05
61 ladder_folded:60 2.491710577329803e-05
62 ladder_folded:61 1.9691781388413183e-05
63 ladder_folded:62 1.956933882585409e-05
64 ladder_folded:63 2.2018820885761745e-05
65 ladder_folded:64 2.3583961643522595e-05
66 ladder_folded:65 1.6684647789677153e-05
67 ladder_folded:66 1.396004669730469e-05
68 ladder_folded:67 1.4441519056490166e-05
69 ladder_folded:68 1.6166372341524035e-05
70 ladder_folded:69 2.0450206257862693e-05
71 ladder_folded:70 2.351684467337277e-05
72 ladder_folded:71 2.8488977182950292e-05
73 ladder_folded:72 3.4440462139582355e-05
74 ladder_folded:73 3.253891740392864e-05
75 ladder_folded:74 2.9196377133474165e-05
76 ladder_folded:75 2.7718201644092684e-05
77 ladder_folded:76 2.9196377133474165e-05
78 ladder_folded:77 3.253891740392864e-05
79 ladder_folded:78 3.4440462139582355e-05
80 ladder_folded:79 2.8488977182950292e-05
81 ladder_folded:80 2.351684467337277e-05
82 ladder_folded:81 2.0450206257862693e-05
83 ladder_folded:82 1.6166372341524035e-05
84 ladder_folded:83 1.4441519056490166e-05
85 ladder_folded:84 1.396004669730469e-05
86 ladder_folded:85 1.6684647789677153e-05
87 ladder_folded:86 2.3583961643522595e-05
88 ladder_folded:87 2.2018820885761745e-05
89 ladder_folded:88 1.956933882585409e-05
90 ladder_folded:89 1.9691781388413183e-05
91 ladder_folded:90 2.491710577329803e-05
92 ladder_folded:91 2.4966805552002102e-05
93 ladder_folded:92 2.0454332751023124e-05
94 ladder_folded:93 2.655985823248195e-05
95 ladder_folded:94 2.2020104056896152e-05
96 ladder_folded:95 1.4439900937367463e-05
97 ladder_folded:96 1.9464836792020338e-05
98 ladder_folded:97 2.5324267134381185e-05
99 ladder_folded:98 2.7244340278003686e-05
100 ladder_folded:99 2.737195982933259e-05
101 ladder_folded:100 2.9607352299611436e-05
102 ladder_folded:101 2.410907699518058e-05
103 ladder_folded:102 1.5691358776417066e-05
104 ladder_folded:103 2.4061196062603736e-05
105 ladder_folded:104 2.4491168960091435e-05
106 ladder_folded:105 2.2350804609860717e-05
107 ladder_folded:106 2.7611844309335283e-05
108 ladder_folded:107 3.068088487897507e-05
109 ladder_folded:108 2.9175906822219177e-05
110 ladder_folded:109 2.83524612501799e-05
111 ladder_folded:110 2.5781148917256862e-05
112 ladder_folded:111 2.3065079352336676e-05
113 ladder_folded:112 2.1110137089057035e-05
114 ladder_folded:113 1.5971109056814503e-05
115 ladder_folded:114 1.898246864497545e-05
116 ladder_folded:115 2.1871592698239766e-05
117 ladder_folded:116 2.151362460020115e-05
118 ladder_folded:117 1.7428127448597767e-05
119 ladder_folded:118 2.1142252279666404e-05
120 ladder_folded:119 2.5119419792510118e-05
121 ladder_folded:120 2.3576034479485174e-05
122 ladder_folded:121 2.8820437585813123e-05
123 ladder_folded:122 2.8529026607000373e-05
124 ladder_folded:123 2.9037792214264993e-05
125 ladder_folded:124 2.4973986138842724e-05
126 ladder_folded:125 2.6748165667389805e-05
127 ladder_folded:126 2.7237452101399422e-05
128 ladder_folded:127 1.5618697347419906e-05
129 ladder_folded:128 2.273396625028647e-05
130 ladder_folded:129 2.5010565932186533e-05
131 ladder_folded:130 1.954288616413931e-05
132 ladder_folded:131 2.59181506729901e-05
133 ladder_folded:132 2.4057116619538286e-05
134 ladder_folded:133 2.6699558506939742e-05
135 ladder_folded:134 2.9161317697264093e-05
136 ladder_folded:135 1.7865775890918205e-05
137 ladder_folded:136 1.7986806418151043e-05
138 ladder_folded:137 2.2301793704338346e-05
139 ladder_folded:138 2.0848898276443193e-05
140 ladder_folded:139 2.3924769337895155e-05
141 ladder_folded:140 2.3674051195123357e-05
142 ladder_folded:141 2.5055625934256642e-05
143 ladder_folded:142 3.248955733207726e-05
144 ladder_folded:143 2.589940416985525e-05
145 ladder_folded:144 2.5340057524722427e-05
146 ladder_folded:145 2.763912658066659e-05
147 ladder_folded:146 2.0163390154392463e-05
148 ladder_folded:147 2.1653515927364335e-05
149 ladder_folded:148 2.620372388638278e-05
150 ladder_folded:149 2.7430855909706777e-05
151 ladder_folded_ld1:A 1.3311093350044146e-05
152 ladder_folded_drv:Y ladder_folded_agg1:1 0.00021190139212179702
153 ladder_folded:1 ladder_folded_agg1:2 0.00043667611679246545
154 ladder_folded:2 ladder_folded_agg1:3 0.0004171412087859244
155 ladder_folded:3 ladder_folded_agg1:4 0.0003447057314284998
156 ladder_folded:4 ladder_folded_agg1:5 0.00032098418448823574
157 ladder_folded:5 ladder_folded_agg1:6 0.00043999161041526237
158 ladder_folded:6 ladder_folded_agg1:7 0.00040339236790922905
159 ladder_folded:7 ladder_folded_agg1:8 0.00041229669527478754
160 ladder_folded:8 ladder_folded_agg1:9 0.0005172063817030683
161 ladder_folded:9 ladder_folded_agg1:10 0.00039886445661012327
162 ladder_folded:10 ladder_folded_agg1:11 0.00037687095067909606
163 ladder_folded:11 ladder_folded_agg1:12 0.000380862172293011
164 ladder_folded:12 ladder_folded_agg1:13 0.00033189689628082986
165 ladder_folded:13 ladder_folded_agg1:14 0.00035502576749240147
166 ladder_folded:14 ladder_folded_agg1:15 0.0002863348050833735
167 ladder_folded:15 ladder_folded_agg1:16 0.00028440810105272456
168 ladder_folded:16 ladder_folded_agg1:17 0.00046422361061240427
169 ladder_folded:17 ladder_folded_agg1:18 0.0004250344782263236
170 ladder_folded:18 ladder_folded_agg1:19 0.0003829690295200038
171 ladder_folded:19 ladder_folded_agg1:20 0.0004125951238115897
172 ladder_folded:20 ladder_folded_agg1:21 0.000311106283710736
173 ladder_folded:21 ladder_folded_agg1:22 0.00039814713933823773
174 ladder_folded:22 ladder_folded_agg1:23 0.0003619055903375267
175 ladder_folded:23 ladder_folded_agg1:24 0.0002486365037051085
176 ladder_folded:24 ladder_folded_agg1:25 0.0004335972910984176
177 ladder_folded:25 ladder_folded_agg1:26 0.00042580826327129296
178 ladder_folded:26 ladder_folded_agg1:27 0.0003975648198450718
179 ladder_folded:27 ladder_folded_agg1:28 0.00046225718898784695
180 ladder_folded:28 ladder_folded_agg1:29 0.00045415806913284975
181 ladder_folded:29 ladder_folded_agg1:30 0.00045879708641461135
182 ladder_folded:30 ladder_folded_agg1:31 0.0003753106071409097
183 ladder_folded:31 ladder_folded_agg1:32 0.00039988000108999775
184 ladder_folded:32 ladder_folded_agg1:33 0.00033656684487429347
185 ladder_folded:33 ladder_folded_agg1:34 0.000277441106550554
186 ladder_folded:34 ladder_folded_agg1:35 0.0003424787793523544
187 ladder_folded:35 ladder_folded_agg1:36 0.00034817732990074526
188 ladder_folded:36 ladder_folded_agg1:37 0.00030218490893276764
189 ladder_folded:37 ladder_folded_agg1:38 0.0002542466012272995
190 ladder_folded:38 ladder_folded_agg1:39 0.0003360555980954284
191 ladder_folded:39 ladder_folded_agg1:40 0.00036717663197393535
192 ladder_folded:40 ladder_folded_agg1:41 0.00041041417127827217
193 ladder_folded:41 ladder_folded_agg1:42 0.0004513472974008179
194 ladder_folded:42 ladder_folded_agg1:43 0.0004644558571909928
195 ladder_folded:43 ladder_folded_agg1:44 0.0004884138399767024
196 ladder_folded:44 ladder_folded_agg1:45 0.00043955729963978204
197 ladder_folded:45 ladder_folded_agg1:46 0.0003558059798187845
198 ladder_folded:46 ladder_folded_agg1:47 0.00038987877711159667
199 ladder_folded:47 ladder_folded_agg1:48 0.00038303397081685417
200 ladder_folded:48 ladder_folded_agg1:49 0.0002497932124406839
201 ladder_folded:49 ladder_folded_agg1:50 0.00038379619492589703
202 ladder_folded:50 ladder_folded_agg1:51 0.000471324105717232
203 ladder_folded:51 ladder_folded_agg1:52 0.0004357385408102667
204 ladder_folded:52 ladder_folded_agg1:53 0.00043370694506697147
205 ladder_folded:53 ladder_folded_agg1:54 0.00040314099819770604
206 ladder_folded:54 ladder_folded_agg1:55 0.0003098638034597664
207 ladder_folded:55 ladder_folded_agg1:56 0.00022987105794122155
208 ladder_folded:56 ladder_folded_agg1:57 0.00035054150561626473
209 ladder_folded:57 ladder_folded_agg1:58 0.00042281056754829463
210 ladder_folded:58 ladder_folded_agg1:59 0.00032561574552024983
211 ladder_folded:59 ladder_folded_agg1:60 0.00039745051095189786
212 ladder_folded:60 ladder_folded_agg1:61 0.00039665933234480754
213 ladder_folded:61 ladder_folded_agg1:62 0.00031347657024349596
214 ladder_folded:62 ladder_folded_agg1:63 0.00031152738780003083
215 ladder_folded:63 ladder_folded_agg1:64 0.0003505210786128202
216 ladder_folded:64 ladder_folded_agg1:65 0.0003754368009140983
217 ladder_folded:65 ladder_folded_agg1:66 0.00026560553672946234
218 ladder_folded:66 ladder_folded_agg1:67 0.00022223218269552196
219 ladder_folded:67 ladder_folded_agg1:68 0.00022989681703446075
220 ladder_folded:68 ladder_folded_agg1:69 0.000257355028219143
221 ladder_folded:69 ladder_folded_agg1:70 0.0003255500552255249
222 ladder_folded:70 ladder_folded_agg1:71 0.0003743683552924095
223 ladder_folded:71 ladder_folded_agg1:72 0.0004535205160418514
224 ladder_folded:72 ladder_folded_agg1:73 0.0005482631426870234
225 ladder_folded:73 ladder_folded_agg1:74 0.000517992152463252
226 ladder_folded:74 ladder_folded_agg1:75 0.000464781727300835
227 ladder_folded:75 ladder_folded_agg1:76 0.00022062520940387072
228 ladder_folded:75 ladder_folded_agg2:1 0.00022062520940387072
229 ladder_folded:76 ladder_folded_agg2:2 0.000464781727300835
230 ladder_folded:77 ladder_folded_agg2:3 0.000517992152463252
231 ladder_folded:78 ladder_folded_agg2:4 0.0005482631426870234
232 ladder_folded:79 ladder_folded_agg2:5 0.0004535205160418514
233 ladder_folded:80 ladder_folded_agg2:6 0.0003743683552924095
234 ladder_folded:81 ladder_folded_agg2:7 0.0003255500552255249
235 ladder_folded:82 ladder_folded_agg2:8 0.000257355028219143
236 ladder_folded:83 ladder_folded_agg2:9 0.00022989681703446075
237 ladder_folded:84 ladder_folded_agg2:10 0.00022223218269552196
238 ladder_folded:85 ladder_folded_agg2:11 0.00026560553672946234
239 ladder_folded:86 ladder_folded_agg2:12 0.0003754368009140983
240 ladder_folded:87 ladder_folded_agg2:13 0.0003505210786128202
241 ladder_folded:88 ladder_folded_agg2:14 0.00031152738780003083
242 ladder_folded:89 ladder_folded_agg2:15 0.00031347657024349596
243 ladder_folded:90 ladder_folded_agg2:16 0.00039665933234480754
244 ladder_folded:91 ladder_folded_agg2:17 0.00039745051095189786
245 ladder_folded:92 ladder_folded_agg2:18 0.00032561574552024983
246 ladder_folded:93 ladder_folded_agg2:19 0.00042281056754829463
247 ladder_folded:94 ladder_folded_agg2:20 0.00035054150561626473
248 ladder_folded:95 ladder_folded_agg2:21 0.00022987105794122155
249 ladder_folded:96 ladder_folded_agg2:22 0.0003098638034597664
250 ladder_folded:97 ladder_folded_agg2:23 0.00040314099819770604
251 ladder_folded:98 ladder_folded_agg2:24 0.00043370694506697147
252 ladder_folded:99 ladder_folded_agg2:25 0.0004357385408102667
253 ladder_folded:100 ladder_folded_agg2:26 0.000471324105717232
254 ladder_folded:101 ladder_folded_agg2:27 0.00038379619492589703
255 ladder_folded:102 ladder_folded_agg2:28 0.0002497932124406839
256 ladder_folded:103 ladder_folded_agg2:29 0.00038303397081685417
257 ladder_folded:104 ladder_folded_agg2:30 0.00038987877711159667
258 ladder_folded:105 ladder_folded_agg2:31 0.0003558059798187845
259 ladder_folded:106 ladder_folded_agg2:32 0.00043955729963978204
260 ladder_folded:107 ladder_folded_agg2:33 0.0004884138399767024
261 ladder_folded:108 ladder_folded_agg2:34 0.0004644558571909928
262 ladder_folded:109 ladder_folded_agg2:35 0.0004513472974008179
263 ladder_folded:110 ladder_folded_agg2:36 0.00041041417127827217
264 ladder_folded:111 ladder_folded_agg2:37 0.00036717663197393535
265 ladder_folded:112 ladder_folded_agg2:38 0.0003360555980954284
266 ladder_folded:113 ladder_folded_agg2:39 0.0002542466012272995
267 ladder_folded:114 ladder_folded_agg2:40 0.00030218490893276764
268 ladder_folded:115 ladder_folded_agg2:41 0.00034817732990074526
269 ladder_folded:116 ladder_folded_agg2:42 0.0003424787793523544
270 ladder_folded:117 ladder_folded_agg2:43 0.000277441106550554
271 ladder_folded:118 ladder_folded_agg2:44 0.00033656684487429347
272 ladder_folded:119 ladder_folded_agg2:45 0.00039988000108999775
273 ladder_folded:120 ladder_folded_agg2:46 0.0003753106071409097
274 ladder_folded:121 ladder_folded_agg2:47 0.00045879708641461135
275 ladder_folded:122 ladder_folded_agg2:48 0.00045415806913284975
276 ladder_folded:123 ladder_folded_agg2:49 0.00046225718898784695
277 ladder_folded:124 ladder_folded_agg2:50 0.0003975648198450718
278 ladder_folded:125 ladder_folded_agg2:51 0.00042580826327129296
279 ladder_folded:126 ladder_folded_agg2:52 0.0004335972910984176
280 ladder_folded:127 ladder_folded_agg2:53 0.0002486365037051085
281 ladder_folded:128 ladder_folded_agg2:54 0.0003619055903375267
282 ladder_folded:129 ladder_folded_agg2:55 0.00039814713933823773
283 ladder_folded:130 ladder_folded_agg2:56 0.000311106283710736
284 ladder_folded:131 ladder_folded_agg2:57 0.0004125951238115897
285 ladder_folded:132 ladder_folded_agg2:58 0.0003829690295200038
286 ladder_folded:133 ladder_folded_agg2:59 0.0004250344782263236
287 ladder_folded:134 ladder_folded_agg2:60 0.00046422361061240427
288 ladder_folded:135 ladder_folded_agg2:61 0.00028440810105272456
289 ladder_folded:136 ladder_folded_agg2:62 0.0002863348050833735
290 ladder_folded:137 ladder_folded_agg2:63 0.00035502576749240147
291 ladder_folded:138 ladder_folded_agg2:64 0.00033189689628082986
292 ladder_folded:139 ladder_folded_agg2:65 0.000380862172293011
293 ladder_folded:140 ladder_folded_agg2:66 0.00037687095067909606
294 ladder_folded:141 ladder_folded_agg2:67 0.00039886445661012327
295 ladder_folded:142 ladder_folded_agg2:68 0.0005172063817030683
296 ladder_folded:143 ladder_folded_agg2:69 0.00041229669527478754
297 ladder_folded:144 ladder_folded_agg2:70 0.00040339236790922905
298 ladder_folded:145 ladder_folded_agg2:71 0.00043999161041526237
299 ladder_folded:146 ladder_folded_agg2:72 0.00032098418448823574
300 ladder_folded:147 ladder_folded_agg2:73 0.0003447057314284998
301 ladder_folded:148 ladder_folded_agg2:74 0.0004171412087859244
302 ladder_folded:149 ladder_folded_agg2:75 0.00043667611679246545
303 ladder_folded_ld1:A ladder_folded_agg2:76 0.00021190139212179702
304 ladder_folded_drv:Y ladder_folded_ld1:A 0.00021190139212179702
305 ladder_folded:1 ladder_folded:149 0.00043667611679246545
306 ladder_folded:2 ladder_folded:148 0.0004171412087859244
307 ladder_folded:3 ladder_folded:147 0.0003447057314284998
308 ladder_folded:4 ladder_folded:146 0.00032098418448823574
309 ladder_folded:5 ladder_folded:145 0.00043999161041526237
310 ladder_folded:6 ladder_folded:144 0.00040339236790922905
311 ladder_folded:7 ladder_folded:143 0.00041229669527478754
312 ladder_folded:8 ladder_folded:142 0.0005172063817030683
313 ladder_folded:9 ladder_folded:141 0.00039886445661012327
314 ladder_folded:10 ladder_folded:140 0.00037687095067909606
315 ladder_folded:11 ladder_folded:139 0.000380862172293011
316 ladder_folded:12 ladder_folded:138 0.00033189689628082986
317 ladder_folded:13 ladder_folded:137 0.00035502576749240147
318 ladder_folded:14 ladder_folded:136 0.0002863348050833735
319 ladder_folded:15 ladder_folded:135 0.00028440810105272456
320 ladder_folded:16 ladder_folded:134 0.00046422361061240427
321 ladder_folded:17 ladder_folded:133 0.0004250344782263236
322 ladder_folded:18 ladder_folded:132 0.0003829690295200038
323 ladder_folded:19 ladder_folded:131 0.0004125951238115897
324 ladder_folded:20 ladder_folded:130 0.000311106283710736
325 ladder_folded:21 ladder_folded:129 0.00039814713933823773
326 ladder_folded:22 ladder_folded:128 0.0003619055903375267
327 ladder_folded:23 ladder_folded:127 0.0002486365037051085
328 ladder_folded:24 ladder_folded:126 0.0004335972910984176
329 ladder_folded:25 ladder_folded:125 0.00042580826327129296
330 ladder_folded:26 ladder_folded:124 0.0003975648198450718
331 ladder_folded:27 ladder_folded:123 0.00046225718898784695
332 ladder_folded:28 ladder_folded:122 0.00045415806913284975
333 ladder_folded:29 ladder_folded:121 0.00045879708641461135
334 ladder_folded:30 ladder_folded:120 0.0003753106071409097
335 ladder_folded:31 ladder_folded:119 0.00039988000108999775
336 ladder_folded:32 ladder_folded:118 0.00033656684487429347
337 ladder_folded:33 ladder_folded:117 0.000277441106550554
338 ladder_folded:34 ladder_folded:116 0.0003424787793523544
339 ladder_folded:35 ladder_folded:115 0.00034817732990074526
340 ladder_folded:36 ladder_folded:114 0.00030218490893276764
341 ladder_folded:37 ladder_folded:113 0.0002542466012272995
342 ladder_folded:38 ladder_folded:112 0.0003360555980954284
343 ladder_folded:39 ladder_folded:111 0.00036717663197393535
344 ladder_folded:40 ladder_folded:110 0.00041041417127827217
345 ladder_folded:41 ladder_folded:109 0.0004513472974008179
346 ladder_folded:42 ladder_folded:108 0.0004644558571909928
347 ladder_folded:43 ladder_folded:107 0.0004884138399767024
348 ladder_folded:44 ladder_folded:106 0.00043955729963978204
349 ladder_folded:45 ladder_folded:105 0.0003558059798187845
350 ladder_folded:46 ladder_folded:104 0.00038987877711159667
351 ladder_folded:47 ladder_folded:103 0.00038303397081685417
352 ladder_folded:48 ladder_folded:102 0.0002497932124406839
353 ladder_folded:49 ladder_folded:101 0.00038379619492589703
354 ladder_folded:50 ladder_folded:100 0.000471324105717232
355 ladder_folded:51 ladder_folded:99 0.0004357385408102667
356 ladder_folded:52 ladder_folded:98 0.00043370694506697147
357 ladder_folded:53 ladder_folded:97 0.00040314099819770604
358 ladder_folded:54 ladder_folded:96 0.0003098638034597664
359 ladder_folded:55 ladder_folded:95 0.00022987105794122155
360 ladder_folded:56 ladder_folded:94 0.00035054150561626473
361 ladder_folded:57 ladder_folded:93 0.00042281056754829463
362 ladder_folded:58 ladder_folded:92 0.00032561574552024983
363 ladder_folded:59 ladder_folded:91 0.00039745051095189786
364 ladder_folded:60 ladder_folded:90 0.00039665933234480754
365 ladder_folded:61 ladder_folded:89 0.00031347657024349596
366 ladder_folded:62 ladder_folded:88 0.00031152738780003083
367 ladder_folded:63 ladder_folded:87 0.0003505210786128202
368 ladder_folded:64 ladder_folded:86 0.0003754368009140983
369 ladder_folded:65 ladder_folded:85 0.00026560553672946234
370 ladder_folded:66 ladder_folded:84 0.00022223218269552196
371 ladder_folded:67 ladder_folded:83 0.00022989681703446075
372 ladder_folded:68 ladder_folded:82 0.000257355028219143
373 ladder_folded:69 ladder_folded:81 0.0003255500552255249
374 ladder_folded:70 ladder_folded:80 0.0003743683552924095
375 ladder_folded:71 ladder_folded:79 0.0004535205160418514
376 ladder_folded:72 ladder_folded:78 0.0005482631426870234
377 ladder_folded:73 ladder_folded:77 0.000517992152463252
378 ladder_folded:74 ladder_folded:76 0.000464781727300835
*RES
1 ladder_folded_drv:Y ladder_folded:1 0.010021328506439192
2 ladder_folded:1 ladder_folded:2 0.010630139487589924
3 ladder_folded:2 ladder_folded:3 0.00909747553635538
4 ladder_folded:3 ladder_folded:4 0.00720449085521918
5 ladder_folded:4 ladder_folded:5 0.007975626301723332
6 ladder_folded:5 ladder_folded:6 0.012832639391567499
7 ladder_folded:6 ladder_folded:7 0.006244759748336185
8 ladder_folded:7 ladder_folded:8 0.01325374653374167
9 ladder_folded:8 ladder_folded:9 0.01120619214232933
10 ladder_folded:9 ladder_folded:10 0.007657071138805309
11 ladder_folded:10 ladder_folded:11 0.010166066139681561
12 ladder_folded:11 ladder_folded:12 0.007845825646430498
13 ladder_folded:12 ladder_folded:13 0.007850380001836415
14 ladder_folded:13 ladder_folded:14 0.008939645814733398
15 ladder_folded:14 ladder_folded:15 0.004601818523162082
16 ladder_folded:15 ladder_folded:16 0.008848527328759907
17 ladder_folded:16 ladder_folded:17 0.013105728166259453
18 ladder_folded:17 ladder_folded:18 0.0069951786292029115
19 ladder_folded:18 ladder_folded:19 0.011116351522549164
20 ladder_folded:19 ladder_folded:20 0.008396268165641997
21 ladder_folded:20 ladder_folded:21 0.00631669921161224
22 ladder_folded:21 ladder_folded:22 0.01251264040364683
23 ladder_folded:22 ladder_folded:23 0.00460274884780536
24 ladder_folded:23 ladder_folded:24 0.007155871788765128
25 ladder_folded:24 ladder_folded:25 0.013349991103828954
26 ladder_folded:25 ladder_folded:26 0.006787509854849437
27 ladder_folded:26 ladder_folded:27 0.012014290465465483
28 ladder_folded:27 ladder_folded:28 0.009846968202659382
29 ladder_folded:28 ladder_folded:29 0.011631263530780218
30 ladder_folded:29 ladder_folded:30 0.01006635853163306
31 ladder_folded:30 ladder_folded:31 0.007682986333210401
32 ladder_folded:31 ladder_folded:32 0.011228304498587395
33 ladder_folded:32 ladder_folded:33 0.004688754295072649
34 ladder_folded:33 ladder_folded:34 0.008432105563814067
35 ladder_folded:34 ladder_folded:35 0.007764542886714018
36 ladder_folded:35 ladder_folded:36 0.008701603779395157
37 ladder_folded:36 ladder_folded:37 0.005589450242388088
38 ladder_folded:37 ladder_folded:38 0.006434485452569192
39 ladder_folded:38 ladder_folded:39 0.009458395246423494
40 ladder_folded:39 ladder_folded:40 0.00790627429186706
41 ladder_folded:40 ladder_folded:41 0.011503202884731903
42 ladder_folded:41 ladder_folded:42 0.00984210066639961
43 ladder_folded:42 ladder_folded:43 0.012123138330121217
44 ladder_folded:43 ladder_folded:44 0.010975131523078508
45 ladder_folded:44 ladder_folded:45 0.009812594564920472
46 ladder_folded:45 ladder_folded:46 0.007014329376523214
47 ladder_folded:46 ladder_folded:47 0.01142397942363023
48 ladder_folded:47 ladder_folded:48 0.006690621958862029
49 ladder_folded:48 ladder_folded:49 0.005122702226889519
50 ladder_folded:49 ladder_folded:50 0.013027946574242898
51 ladder_folded:50 ladder_folded:51 0.009262108479671965
52 ladder_folded:51 ladder_folded:52 0.011345019282217662
53 ladder_folded:52 ladder_folded:53 0.009166029411328033
54 ladder_folded:53 ladder_folded:54 0.009899481847941562
55 ladder_folded:54 ladder_folded:55 0.0047547256380582915
56 ladder_folded:55 ladder_folded:56 0.006116431755884757
57 ladder_folded:56 ladder_folded:57 0.010461522488527393
58 ladder_folded:57 ladder_folded:58 0.009534210200949406
59 ladder_folded:58 ladder_folded:59 0.005864944660911807
60 ladder_folded:59 ladder_folded:60 0.012931449715826085
61 ladder_folded:60 ladder_folded:61 0.005827527914143281
62 ladder_folded:61 ladder_folded:62 0.00899753603671687
63 ladder_folded:62 ladder_folded:63 0.005735346369749648
64 ladder_folded:63 ladder_folded:64 0.010841641832345036
65 ladder_folded:64 ladder_folded:65 0.00691367104074947
66 ladder_folded:65 ladder_folded:66 0.005647456142242963
67 ladder_folded:66 ladder_folded:67 0.0048624403959296745
68 ladder_folded:67 ladder_folded:68 0.006009935207732495
69 ladder_folded:68 ladder_folded:69 0.006161005505510089
70 ladder_folded:69 ladder_folded:70 0.009235042703692867
71 ladder_folded:70 ladder_folded:71 0.008469740796003015
72 ladder_folded:71 ladder_folded:72 0.012978339512279747
73 ladder_folded:72 ladder_folded:73 0.012950348382707613
74 ladder_folded:73 ladder_folded:74 0.011546751289993504
75 ladder_folded:74 ladder_folded:75 0.010433898890892176
76 ladder_folded:75 ladder_folded:76 0.010433898890892176
77 ladder_folded:76 ladder_folded:77 0.011546751289993504
78 ladder_folded:77 ladder_folded:78 0.012950348382707613
79 ladder_folded:78 ladder_folded:79 0.012978339512279747
80 ladder_folded:79 ladder_folded:80 0.008469740796003015
81 ladder_folded:80 ladder_folded:81 0.009235042703692867
82 ladder_folded:81 ladder_folded:82 0.006161005505510089
83 ladder_folded:82 ladder_folded:83 0.006009935207732495
84 ladder_folded:83 ladder_folded:84 0.0048624403959296745
85 ladder_folded:84 ladder_folded:85 0.005647456142242963
86 ladder_folded:85 ladder_folded:86 0.00691367104074947
87 ladder_folded:86 ladder_folded:87 0.010841641832345036
88 ladder_folded:87 ladder_folded:88 0.005735346369749648
89 ladder_folded:88 ladder_folded:89 0.00899753603671687
90 ladder_folded:89 ladder_folded:90 0.005827527914143281
91 ladder_folded:90 ladder_folded:91 0.012931449715826085
92 ladder_folded:91 ladder_folded:92 0.005864944660911807
93 ladder_folded:92 ladder_folded:93 0.009534210200949406
94 ladder_folded:93 ladder_folded:94 0.010461522488527393
95 ladder_folded:94 ladder_folded:95 0.006116431755884757
96 ladder_folded:95 ladder_folded:96 0.0047547256380582915
97 ladder_folded:96 ladder_folded:97 0.009899481847941562
98 ladder_folded:97 ladder_folded:98 0.009166029411328033
99 ladder_folded:98 ladder_folded:99 0.011345019282217662
100 ladder_folded:99 ladder_folded:100 0.009262108479671965
101 ladder_folded:100 ladder_folded:101 0.013027946574242898
102 ladder_folded:101 ladder_folded:102 0.005122702226889519
103 ladder_folded:102 ladder_folded:103 0.006690621958862029
104 ladder_folded:103 ladder_folded:104 0.01142397942363023
105 ladder_folded:104 ladder_folded:105 0.007014329376523214
106 ladder_folded:105 ladder_folded:106 0.009812594564920472
107 ladder_folded:106 ladder_folded:107 0.010975131523078508
108 ladder_folded:107 ladder_folded:108 0.012123138330121217
109 ladder_folded:108 ladder_folded:109 0.00984210066639961
110 ladder_folded:109 ladder_folded:110 0.011503202884731903
111 ladder_folded:110 ladder_folded:111 0.00790627429186706
112 ladder_folded:111 ladder_folded:112 0.009458395246423494
113 ladder_folded:112 ladder_folded:113 0.006434485452569192
114 ladder_folded:113 ladder_folded:114 0.005589450242388088
115 ladder_folded:114 ladder_folded:115 0.008701603779395157
116 ladder_folded:115 ladder_folded:116 0.007764542886714018
117 ladder_folded:116 ladder_folded:117 0.008432105563814067
118 ladder_folded:117 ladder_folded:118 0.004688754295072649
119 ladder_folded:118 ladder_folded:119 0.011228304498587395
120 ladder_folded:119 ladder_folded:120 0.007682986333210401
121 ladder_folded:120 ladder_folded:121 0.01006635853163306
122 ladder_folded:121 ladder_folded:122 0.011631263530780218
123 ladder_folded:122 ladder_folded:123 0.009846968202659382
124 ladder_folded:123 ladder_folded:124 0.012014290465465483
125 ladder_folded:124 ladder_folded:125 0.006787509854849437
126 ladder_folded:125 ladder_folded:126 0.013349991103828954
127 ladder_folded:126 ladder_folded:127 0.007155871788765128
128 ladder_folded:127 ladder_folded:128 0.00460274884780536
129 ladder_folded:128 ladder_folded:129 0.01251264040364683
130 ladder_folded:129 ladder_folded:130 0.00631669921161224
131 ladder_folded:130 ladder_folded:131 0.008396268165641997
132 ladder_folded:131 ladder_folded:132 0.011116351522549164
133 ladder_folded:132 ladder_folded:133 0.0069951786292029115
134 ladder_folded:133 ladder_folded:134 0.013105728166259453
135 ladder_folded:134 ladder_folded:135 0.008848527328759907
136 ladder_folded:135 ladder_folded:136 0.004601818523162082
137 ladder_folded:136 ladder_folded:137 0.008939645814733398
138 ladder_folded:137 ladder_folded:138 0.007850380001836415
139 ladder_folded:138 ladder_folded:139 0.007845825646430498
140 ladder_folded:139 ladder_folded:140 0.010166066139681561
141 ladder_folded:140 ladder_folded:141 0.007657071138805309
142 ladder_folded:141 ladder_folded:142 0.01120619214232933
143 ladder_folded:142 ladder_folded:143 0.01325374653374167
144 ladder_folded:143 ladder_folded:144 0.006244759748336185
145 ladder_folded:144 ladder_folded:145 0.012832639391567499
146 ladder_folded:145 ladder_folded:146 0.007975626301723332
147 ladder_folded:146 ladder_folded:147 0.00720449085521918
148 ladder_folded:147 ladder_folded:148 0.00909747553635538
149 ladder_folded:148 ladder_folded:149 0.010630139487589924
150 ladder_folded:149 ladder_folded_ld1:A 0.010021328506439192
*END
