// written by arwire cases --seed 1; wire values from sky130A sky130_fd_sc_hd__nom.tlef
// path path_folded: inv_1 on ladder_folded, nand2_1 on tree_05, then nand2_1
*SPEF "IEEE 1481-1998"
*DESIGN "path_folded"
*DATE "none"
*VENDOR "arwire"
*PROGRAM "arwire"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET ladder_folded 0.08829500779059611
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 1.3311093350044146e-05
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
151 u2:A 1.3311093350044146e-05
152 u1:Y ladder_folded_agg1:1 0.00021190139212179702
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
303 u2:A ladder_folded_agg2:76 0.00021190139212179702
304 u1:Y u2:A 0.00021190139212179702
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
1 u1:Y ladder_folded:1 0.010021328506439192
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
150 ladder_folded:149 u2:A 0.010021328506439192
*END

*D_NET tree_05 0.09992246619199999
*CONN
*I u2:Y O
*I load2_1:A I
*I load2_2:A I
*I load2_3:A I
*I load2_4:A I
*I u3:A I
*CAP
1 u2:Y 0.0006120774536343636
2 tree_05:1 0.0009994655272180044
3 tree_05:2 0.0009734778605820187
4 tree_05:3 0.0009975069606232812
5 tree_05:4 0.0007888447242981573
6 tree_05:5 0.0007973092069105283
7 tree_05:6 0.0007360315676008988
8 tree_05:7 0.0005882750435325981
9 tree_05:8 0.0009210488569634392
10 tree_05:9 0.0012965136994280578
11 tree_05:10 0.0011023005251969583
12 tree_05:11 0.0010171118875956613
13 tree_05:12 0.0012072778916985545
14 tree_05:13 0.000862063195545231
15 tree_05:14 0.00051266447578816
16 tree_05:15 0.0006014358246861742
17 tree_05:16 0.00044691093445910056
18 tree_05:17 0.00029655712066329096
19 tree_05:18 0.0004604743256083369
20 tree_05:19 0.0005988456417660078
21 tree_05:20 0.00046106546254058356
22 tree_05:21 0.0004905893389944373
23 tree_05:22 0.0006407003796882713
24 tree_05:23 0.0005202503242603191
25 tree_05:24 0.0004079367447869151
26 tree_05:25 0.0003537642701955433
27 tree_05:26 0.0003794156525420602
28 tree_05:27 0.0003792179700323123
29 tree_05:28 0.0004030949470433476
30 tree_05:29 0.0005286249108802976
31 tree_05:30 0.0005380207237858508
32 tree_05:31 0.00040319766959548935
33 tree_05:32 0.0004128849354477442
34 tree_05:33 0.0005788286297003647
35 tree_05:34 0.00046183395185039997
36 tree_05:35 0.00042351868508985226
37 tree_05:36 0.0008912600366889546
38 tree_05:37 0.0009525022796778643
39 tree_05:38 0.0003282567361912004
40 tree_05:39 0.0001646332488867742
41 tree_05:40 0.00041313911335405425
42 tree_05:41 0.0005527246010037268
43 tree_05:42 0.0004204179035758503
44 tree_05:43 0.0003979515706762162
45 tree_05:44 0.0004389495694257807
46 tree_05:45 0.0004347448162212229
47 tree_05:46 0.0005212434953945082
48 tree_05:47 0.0005213355393538701
49 tree_05:48 0.0004698359281679444
50 tree_05:49 0.0003948920862522104
51 tree_05:50 0.0005065206102884201
52 tree_05:51 0.0004256777850390431
53 tree_05:52 0.00026183084181165245
54 tree_05:53 0.0004541558604981605
55 tree_05:54 0.0006156465162882914
56 tree_05:55 0.0004394554808487056
57 tree_05:56 0.0004522987639557047
58 tree_05:57 0.00047759529476759866
59 tree_05:58 0.0004602415738660706
60 tree_05:59 0.0005966184235379091
61 tree_05:60 0.00041138350950621925
62 tree_05:61 0.0002204525329145617
63 load2_2:A 0.000108729414365503
64 tree_05:62 0.0005700694121296789
65 tree_05:63 0.0010844395965074912
66 tree_05:64 0.0008676221539515605
67 tree_05:65 0.0008941771152140506
68 tree_05:66 0.0008625945286955727
69 tree_05:67 0.0006592141045379559
70 tree_05:68 0.0006125772050246546
71 tree_05:69 0.0008564033280863147
72 tree_05:70 0.0011006351854096071
73 tree_05:71 0.0009026190039770929
74 tree_05:72 0.0006877825889040477
75 tree_05:73 0.0008883593796886533
76 tree_05:74 0.0009411542871363189
77 tree_05:75 0.0006403122659998903
78 tree_05:76 0.0006514001138508464
79 tree_05:77 0.0008539132859885504
80 load2_3:A 0.00048560260489771256
81 tree_05:78 0.00024500667749980515
82 tree_05:79 0.0008267326183045357
83 tree_05:80 0.0010542784941081815
84 tree_05:81 0.0006988554882218754
85 tree_05:82 0.0007643795063714148
86 tree_05:83 0.0011302519406564508
87 tree_05:84 0.0011303771442965152
88 tree_05:85 0.0007432981013973282
89 tree_05:86 0.0005965888329301562
90 tree_05:87 0.0008296882021420057
91 tree_05:88 0.0009966144414536784
92 tree_05:89 0.0009618487025229799
93 tree_05:90 0.0006356985044222534
94 tree_05:91 0.000809003611366527
95 tree_05:92 0.0011607964803936493
96 tree_05:93 0.0009808135679269183
97 tree_05:94 0.0006194128785243455
98 load2_4:A 0.00022266072746137818
99 tree_05:95 0.0006618370841481086
100 tree_05:96 0.0008900529887079524
101 tree_05:97 0.0006490496299388129
102 tree_05:98 0.0007734285307748146
103 tree_05:99 0.0006259719478036852
104 tree_05:100 0.000829004486272936
105 tree_05:101 0.0009340492653259064
106 tree_05:102 0.0006208780801232245
107 tree_05:103 0.0005274942252063795
108 tree_05:104 0.0008725444603128645
109 tree_05:105 0.0010849843002683393
110 tree_05:106 0.0008191446128927722
111 tree_05:107 0.0008597082808556462
112 tree_05:108 0.0008216302135728941
113 tree_05:109 0.0008113490922183782
114 tree_05:110 0.0010473572223901433
115 tree_05:111 0.0007470083557272744
116 tree_05:112 0.0006824434953082507
117 tree_05:113 0.0010066919341843576
118 tree_05:114 0.0011178135096441472
119 u3:A 0.0005661534843231113
120 tree_05:13 tree_05_agg1:1 0.00020434991184476397
121 tree_05:14 tree_05_agg1:2 0.0004823636481934089
122 tree_05:15 tree_05_agg1:3 0.0005658882022278295
123 tree_05:16 tree_05_agg1:4 0.0004204964434717243
124 tree_05:17 tree_05_agg1:5 0.000279029231352452
125 tree_05:18 tree_05_agg1:6 0.0004332581758436848
126 tree_05:19 tree_05_agg1:7 0.00056345111102712
127 tree_05:20 tree_05_agg1:8 0.00043381437386536724
128 tree_05:21 tree_05_agg1:9 0.0004615932534789746
129 tree_05:22 tree_05_agg1:10 0.0006028320415027952
130 tree_05:23 tree_05_agg1:11 0.0004895011381434343
131 tree_05:24 tree_05_agg1:12 0.0003838258076006609
132 tree_05:25 tree_05_agg1:13 0.00033285517532623645
133 tree_05:26 tree_05_agg1:14 0.00035699044303880314
134 tree_05:27 tree_05_agg1:15 0.0003568044444742655
135 tree_05:28 tree_05_agg1:16 0.0003792701823648548
136 tree_05:29 tree_05_agg1:17 0.0004973807481903644
137 tree_05:30 tree_05_agg1:18 0.0005062212253541033
138 tree_05:31 tree_05_agg1:19 0.00037936683354187784
139 tree_05:32 tree_05_agg1:20 0.00038848153744315593
140 tree_05:33 tree_05_agg1:21 0.0005446171964067028
141 tree_05:34 tree_05_agg1:22 0.00043453744192369304
142 tree_05:35 tree_05_agg1:23 0.0003984867835906619
143 tree_05:36 tree_05_agg1:24 0.00025123270900243196
144 tree_05:39 tree_05_agg2:1 0.00015118346242287367
145 tree_05:40 tree_05_agg2:2 0.0003793875298065609
146 tree_05:41 tree_05_agg2:3 0.0005075695189828559
147 tree_05:42 tree_05_agg2:4 0.00038607167602503037
148 tree_05:43 tree_05_agg2:5 0.0003654407401801844
149 tree_05:44 tree_05_agg2:6 0.00040308938919415485
150 tree_05:45 tree_05_agg2:7 0.0003992281451720806
151 tree_05:46 tree_05_agg2:8 0.0004786602762929112
152 tree_05:47 tree_05_agg2:9 0.0004787448006800903
153 tree_05:48 tree_05_agg2:10 0.0004314524731267737
154 tree_05:49 tree_05_agg2:11 0.00036263120169644734
155 tree_05:50 tree_05_agg2:12 0.0004651401838313733
156 tree_05:51 tree_05_agg2:13 0.0003909018491335395
157 tree_05:52 tree_05_agg2:14 0.00024044045477961378
158 tree_05:53 tree_05_agg2:15 0.00041705339555664546
159 tree_05:54 tree_05_agg2:16 0.000565351000423106
160 tree_05:55 tree_05_agg2:17 0.00040355396995845526
161 tree_05:56 tree_05_agg2:18 0.0004153480153418925
162 tree_05:57 tree_05_agg2:19 0.0004385779348222476
163 tree_05:58 tree_05_agg2:20 0.00042264193386525034
164 tree_05:59 tree_05_agg2:21 0.0005478774161698738
165 tree_05:60 tree_05_agg2:22 0.000377775350795618
166 tree_05:61 tree_05_agg2:23 0.0002024425652247055
167 load2_2:A tree_05_agg2:24 9.984671651771451e-05
*RES
1 u2:Y tree_05:1 0.014032565765292541
2 tree_05:1 tree_05:2 0.008881308381765285
3 tree_05:2 tree_05:3 0.013436769205575093
4 tree_05:3 tree_05:4 0.009432202593940004
5 tree_05:4 tree_05:5 0.008652952163174356
6 tree_05:5 tree_05:6 0.0096262604018563
7 tree_05:6 tree_05:7 0.00724809318912053
8 tree_05:7 tree_05:8 0.0062387754864618354
9 tree_05:8 tree_05:9 0.014877308077217006
10 tree_05:9 tree_05:10 0.014846730350924698
11 tree_05:10 tree_05:11 0.010424752075191583
12 tree_05:11 tree_05:12 0.012893684780469858
13 tree_05:12 tree_05:13 0.014784522138688859
14 tree_05:13 tree_05:14 0.00966420076976747
15 tree_05:14 tree_05:15 0.01314794090475331
16 tree_05:15 tree_05:16 0.013614278614709858
17 tree_05:16 tree_05:17 0.006272013559328322
18 tree_05:17 tree_05:18 0.006923952556245447
19 tree_05:18 tree_05:19 0.01356587275709918
20 tree_05:19 tree_05:20 0.013081090834699174
21 tree_05:20 tree_05:21 0.007435038426128292
22 tree_05:21 tree_05:22 0.014394821128593503
23 tree_05:22 tree_05:23 0.014114561757548837
24 tree_05:23 tree_05:24 0.009035129051427374
25 tree_05:24 tree_05:25 0.00911692020459961
26 tree_05:25 tree_05:26 0.0066246047736570595
27 tree_05:26 tree_05:27 0.010258335293555066
28 tree_05:27 tree_05:28 0.006615808452413987
29 tree_05:28 tree_05:29 0.011320794285857243
30 tree_05:29 tree_05:30 0.012201542308935883
31 tree_05:30 tree_05:31 0.01173888179780987
32 tree_05:31 tree_05:32 0.0062022918080039645
33 tree_05:32 tree_05:33 0.01216993815434919
34 tree_05:33 tree_05:34 0.013586324137266377
35 tree_05:34 tree_05:35 0.006964000758013696
36 tree_05:35 tree_05:36 0.011881401454073006
37 tree_05:36 tree_05:37 0.014311532945142943
38 tree_05:37 tree_05:38 0.007525655799200468
39 u2:Y load2_1:A 0.0045
40 tree_05:17 tree_05:39 0.0045
41 tree_05:39 tree_05:40 0.006654928109356728
42 tree_05:40 tree_05:41 0.0100452895995552
43 tree_05:41 tree_05:42 0.012297356912161566
44 tree_05:42 tree_05:43 0.00469708948977977
45 tree_05:43 tree_05:44 0.011389206029281482
46 tree_05:44 tree_05:45 0.006354341206251044
47 tree_05:45 tree_05:46 0.011219238355782162
48 tree_05:46 tree_05:47 0.009850855399738297
49 tree_05:47 tree_05:48 0.011222959025431802
50 tree_05:48 tree_05:49 0.007769099664371206
51 tree_05:49 tree_05:50 0.00819352309094924
52 tree_05:50 tree_05:51 0.012281431210020816
53 tree_05:51 tree_05:52 0.004925634047698312
54 tree_05:52 tree_05:53 0.005658287735120137
55 tree_05:53 tree_05:54 0.012699939551865654
56 tree_05:54 tree_05:55 0.012186183599917898
57 tree_05:55 tree_05:56 0.005577813964889142
58 tree_05:56 tree_05:57 0.012705344379062683
59 tree_05:57 tree_05:58 0.006600369220936243
60 tree_05:58 tree_05:59 0.012003859315684406
61 tree_05:59 tree_05:60 0.012113096063682433
62 tree_05:60 tree_05:61 0.004516155315676666
63 tree_05:61 load2_2:A 0.004395141569929927
64 tree_05:10 tree_05:62 0.0045
65 tree_05:62 tree_05:63 0.012012571910251443
66 tree_05:63 tree_05:64 0.010838871016153015
67 tree_05:64 tree_05:65 0.007443768419515387
68 tree_05:65 tree_05:66 0.011398440386044126
69 tree_05:66 tree_05:67 0.006778256319422829
70 tree_05:67 tree_05:68 0.00711278337946358
71 tree_05:68 tree_05:69 0.005795517906951646
72 tree_05:69 tree_05:70 0.012250717067106742
73 tree_05:70 tree_05:71 0.010942001276248664
74 tree_05:71 tree_05:72 0.008078096034932553
75 tree_05:72 tree_05:73 0.006414942237307421
76 tree_05:73 tree_05:74 0.012304674538462991
77 tree_05:74 tree_05:75 0.007527442941109229
78 tree_05:75 tree_05:76 0.005965294919714655
79 tree_05:76 tree_05:77 0.0077610874180895845
80 tree_05:77 load2_3:A 0.010232677086368967
81 tree_05:13 tree_05:78 0.0045
82 tree_05:78 tree_05:79 0.0051628104741895655
83 tree_05:79 tree_05:80 0.012258199698646296
84 tree_05:80 tree_05:81 0.009957684813721127
85 tree_05:81 tree_05:82 0.004768682938193023
86 tree_05:82 tree_05:83 0.011338414884695204
87 tree_05:83 tree_05:84 0.012478391323367623
88 tree_05:84 tree_05:85 0.011341053191009655
89 tree_05:85 tree_05:86 0.004321814705080217
90 tree_05:86 tree_05:87 0.008249577662128992
91 tree_05:87 tree_05:88 0.00923371293240455
92 tree_05:88 tree_05:89 0.011767067656809084
93 tree_05:89 tree_05:90 0.00850112505795981
94 tree_05:90 tree_05:91 0.004894391058373228
95 tree_05:91 tree_05:92 0.01215303132636407
96 tree_05:92 tree_05:93 0.012307413133903674
97 tree_05:93 tree_05:94 0.008360409528702567
98 tree_05:94 load2_4:A 0.00469193390016558
99 tree_05:25 tree_05:95 0.0045
100 tree_05:95 tree_05:96 0.013946311443897902
101 tree_05:96 tree_05:97 0.0048089932668841035
102 tree_05:97 tree_05:98 0.008867859388364971
103 tree_05:98 tree_05:99 0.007429920576119603
104 tree_05:99 tree_05:100 0.005760636357465519
105 tree_05:100 tree_05:101 0.011708246893210197
106 tree_05:101 tree_05:102 0.007974152703582392
107 tree_05:102 tree_05:103 0.00510906563138499
108 tree_05:103 tree_05:104 0.00600635676755012
109 tree_05:104 tree_05:105 0.012380006105775731
110 tree_05:105 tree_05:106 0.010482914884453494
111 tree_05:106 tree_05:107 0.0067781999164772825
112 tree_05:107 tree_05:108 0.011337677423855877
113 tree_05:108 tree_05:109 0.005975814256582589
114 tree_05:109 tree_05:110 0.011121032385617884
115 tree_05:110 tree_05:111 0.010949006248240254
116 tree_05:111 tree_05:112 0.004792044577849837
117 tree_05:112 tree_05:113 0.009588487665491878
118 tree_05:113 tree_05:114 0.011624647074859377
119 tree_05:114 u3:A 0.011930055003764544
*END
