// written by arwire cases --seed 1
// mesh mesh_300; met1 0.8929 ohm/um, 0.003609 fF/um area and 0.04057 fF/um each edge; met2 0.8929 ohm/um, 0.002372 fF/um area and 0.03776 fF/um each edge; via 4.5 ohm in every column piece; wire values from sky130A sky130_fd_sc_hd__nom.tlef
*SPEF "IEEE 1481-1998"
*DESIGN "mesh_300"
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
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET mesh_300 0.9192185264
*CONN
*I mesh_300_drv:Y O
*I mesh_300_ld1:A I
*I mesh_300_ld2:A I
*I mesh_300_ld3:A I
*I mesh_300_ld4:A I
*I mesh_300_ld5:A I
*I mesh_300_ld6:A I
*CAP
1 mesh_300_drv:Y 0.00084306898
2 mesh_300:1 0.0016624187400000002
3 mesh_300:19 0.0016500482000000002
4 mesh_300:2 0.0016624187400000002
5 mesh_300:20 0.00325265796
6 mesh_300:3 0.0016624187400000002
7 mesh_300:21 0.00325265796
8 mesh_300:4 0.0016624187400000002
9 mesh_300:22 0.00325265796
10 mesh_300:5 0.0016624187400000002
11 mesh_300:23 0.00325265796
12 mesh_300:6 0.0016624187400000002
13 mesh_300:24 0.00325265796
14 mesh_300:7 0.0016624187400000002
15 mesh_300:25 0.00325265796
16 mesh_300:8 0.0016624187400000002
17 mesh_300:26 0.00325265796
18 mesh_300:9 0.0016624187400000002
19 mesh_300:27 0.00325265796
20 mesh_300:10 0.0016624187400000002
21 mesh_300:28 0.00325265796
22 mesh_300:11 0.0016624187400000002
23 mesh_300:29 0.00325265796
24 mesh_300:12 0.0016624187400000002
25 mesh_300:30 0.00325265796
26 mesh_300:13 0.0016624187400000002
27 mesh_300:31 0.00325265796
28 mesh_300:14 0.0016624187400000002
29 mesh_300:32 0.00325265796
30 mesh_300:15 0.0016624187400000002
31 mesh_300:33 0.00325265796
32 mesh_300:16 0.0016624187400000002
33 mesh_300:34 0.00325265796
34 mesh_300:17 0.0016624187400000002
35 mesh_300:35 0.00325265796
36 mesh_300:18 0.0016624187400000002
37 mesh_300:36 0.00325265796
38 mesh_300_ld2:A 0.00122065898
39 mesh_300:37 0.00325265796
40 mesh_300:38 0.0024052281999999998
41 mesh_300:39 0.0016500482000000002
42 mesh_300:40 0.00325265796
43 mesh_300:41 0.00325265796
44 mesh_300:42 0.00325265796
45 mesh_300:43 0.00325265796
46 mesh_300:44 0.00325265796
47 mesh_300:45 0.00325265796
48 mesh_300:46 0.00325265796
49 mesh_300:47 0.00325265796
50 mesh_300:48 0.00325265796
51 mesh_300:49 0.00325265796
52 mesh_300:50 0.00325265796
53 mesh_300:51 0.00325265796
54 mesh_300:52 0.00325265796
55 mesh_300:53 0.00325265796
56 mesh_300:54 0.00325265796
57 mesh_300:55 0.00325265796
58 mesh_300:56 0.00325265796
59 mesh_300:57 0.00325265796
60 mesh_300:58 0.0024052281999999998
61 mesh_300:59 0.0016500482000000002
62 mesh_300:60 0.00325265796
63 mesh_300:61 0.00325265796
64 mesh_300:62 0.00325265796
65 mesh_300:63 0.00325265796
66 mesh_300:64 0.00325265796
67 mesh_300:65 0.00325265796
68 mesh_300:66 0.00325265796
69 mesh_300:67 0.00325265796
70 mesh_300:68 0.00325265796
71 mesh_300:69 0.00325265796
72 mesh_300:70 0.00325265796
73 mesh_300:71 0.00325265796
74 mesh_300:72 0.00325265796
75 mesh_300:73 0.00325265796
76 mesh_300_ld5:A 0.00325265796
77 mesh_300:74 0.00325265796
78 mesh_300:75 0.00325265796
79 mesh_300:76 0.00325265796
80 mesh_300:77 0.0024052281999999998
81 mesh_300:78 0.0016500482000000002
82 mesh_300:79 0.00325265796
83 mesh_300:80 0.00325265796
84 mesh_300:81 0.00325265796
85 mesh_300:82 0.00325265796
86 mesh_300:83 0.00325265796
87 mesh_300:84 0.00325265796
88 mesh_300:85 0.00325265796
89 mesh_300:86 0.00325265796
90 mesh_300:87 0.00325265796
91 mesh_300:88 0.00325265796
92 mesh_300:89 0.00325265796
93 mesh_300:90 0.00325265796
94 mesh_300:91 0.00325265796
95 mesh_300:92 0.00325265796
96 mesh_300:93 0.00325265796
97 mesh_300:94 0.00325265796
98 mesh_300:95 0.00325265796
99 mesh_300:96 0.00325265796
100 mesh_300:97 0.0024052281999999998
101 mesh_300:98 0.0016500482000000002
102 mesh_300:99 0.00325265796
103 mesh_300:100 0.00325265796
104 mesh_300:101 0.00325265796
105 mesh_300:102 0.00325265796
106 mesh_300:103 0.00325265796
107 mesh_300:104 0.00325265796
108 mesh_300:105 0.00325265796
109 mesh_300:106 0.00325265796
110 mesh_300:107 0.00325265796
111 mesh_300:108 0.00325265796
112 mesh_300:109 0.00325265796
113 mesh_300:110 0.00325265796
114 mesh_300:111 0.00325265796
115 mesh_300:112 0.00325265796
116 mesh_300:113 0.00325265796
117 mesh_300:114 0.00325265796
118 mesh_300:115 0.00325265796
119 mesh_300:116 0.00325265796
120 mesh_300:117 0.0024052281999999998
121 mesh_300:118 0.0016500482000000002
122 mesh_300:119 0.00325265796
123 mesh_300:120 0.00325265796
124 mesh_300:121 0.00325265796
125 mesh_300:122 0.00325265796
126 mesh_300:123 0.00325265796
127 mesh_300:124 0.00325265796
128 mesh_300:125 0.00325265796
129 mesh_300:126 0.00325265796
130 mesh_300:127 0.00325265796
131 mesh_300:128 0.00325265796
132 mesh_300:129 0.00325265796
133 mesh_300:130 0.00325265796
134 mesh_300:131 0.00325265796
135 mesh_300:132 0.00325265796
136 mesh_300:133 0.00325265796
137 mesh_300:134 0.00325265796
138 mesh_300:135 0.00325265796
139 mesh_300:136 0.00325265796
140 mesh_300:137 0.0024052281999999998
141 mesh_300:138 0.0016500482000000002
142 mesh_300:139 0.00325265796
143 mesh_300:140 0.00325265796
144 mesh_300:141 0.00325265796
145 mesh_300:142 0.00325265796
146 mesh_300:143 0.00325265796
147 mesh_300:144 0.00325265796
148 mesh_300:145 0.00325265796
149 mesh_300:146 0.00325265796
150 mesh_300:147 0.00325265796
151 mesh_300_ld4:A 0.00325265796
152 mesh_300:148 0.00325265796
153 mesh_300:149 0.00325265796
154 mesh_300:150 0.00325265796
155 mesh_300:151 0.00325265796
156 mesh_300:152 0.00325265796
157 mesh_300:153 0.00325265796
158 mesh_300:154 0.00325265796
159 mesh_300:155 0.00325265796
160 mesh_300:156 0.0024052281999999998
161 mesh_300:157 0.0016500482000000002
162 mesh_300:158 0.00325265796
163 mesh_300:159 0.00325265796
164 mesh_300:160 0.00325265796
165 mesh_300:161 0.00325265796
166 mesh_300:162 0.00325265796
167 mesh_300:163 0.00325265796
168 mesh_300:164 0.00325265796
169 mesh_300:165 0.00325265796
170 mesh_300:166 0.00325265796
171 mesh_300:167 0.00325265796
172 mesh_300:168 0.00325265796
173 mesh_300:169 0.00325265796
174 mesh_300:170 0.00325265796
175 mesh_300:171 0.00325265796
176 mesh_300:172 0.00325265796
177 mesh_300:173 0.00325265796
178 mesh_300:174 0.00325265796
179 mesh_300:175 0.00325265796
180 mesh_300:176 0.0024052281999999998
181 mesh_300:177 0.0016500482000000002
182 mesh_300:178 0.00325265796
183 mesh_300:179 0.00325265796
184 mesh_300:180 0.00325265796
185 mesh_300:181 0.00325265796
186 mesh_300:182 0.00325265796
187 mesh_300:183 0.00325265796
188 mesh_300:184 0.00325265796
189 mesh_300:185 0.00325265796
190 mesh_300:186 0.00325265796
191 mesh_300:187 0.00325265796
192 mesh_300:188 0.00325265796
193 mesh_300:189 0.00325265796
194 mesh_300:190 0.00325265796
195 mesh_300:191 0.00325265796
196 mesh_300:192 0.00325265796
197 mesh_300:193 0.00325265796
198 mesh_300:194 0.00325265796
199 mesh_300:195 0.00325265796
200 mesh_300:196 0.0024052281999999998
201 mesh_300:197 0.0016500482000000002
202 mesh_300:198 0.00325265796
203 mesh_300:199 0.00325265796
204 mesh_300:200 0.00325265796
205 mesh_300:201 0.00325265796
206 mesh_300:202 0.00325265796
207 mesh_300:203 0.00325265796
208 mesh_300:204 0.00325265796
209 mesh_300:205 0.00325265796
210 mesh_300:206 0.00325265796
211 mesh_300:207 0.00325265796
212 mesh_300:208 0.00325265796
213 mesh_300:209 0.00325265796
214 mesh_300:210 0.00325265796
215 mesh_300:211 0.00325265796
216 mesh_300:212 0.00325265796
217 mesh_300:213 0.00325265796
218 mesh_300:214 0.00325265796
219 mesh_300:215 0.00325265796
220 mesh_300:216 0.0024052281999999998
221 mesh_300:217 0.0016500482000000002
222 mesh_300:218 0.00325265796
223 mesh_300:219 0.00325265796
224 mesh_300:220 0.00325265796
225 mesh_300_ld6:A 0.00325265796
226 mesh_300:221 0.00325265796
227 mesh_300:222 0.00325265796
228 mesh_300:223 0.00325265796
229 mesh_300:224 0.00325265796
230 mesh_300:225 0.00325265796
231 mesh_300:226 0.00325265796
232 mesh_300:227 0.00325265796
233 mesh_300:228 0.00325265796
234 mesh_300:229 0.00325265796
235 mesh_300:230 0.00325265796
236 mesh_300:231 0.00325265796
237 mesh_300:232 0.00325265796
238 mesh_300:233 0.00325265796
239 mesh_300:234 0.00325265796
240 mesh_300:235 0.0024052281999999998
241 mesh_300:236 0.0016500482000000002
242 mesh_300:237 0.00325265796
243 mesh_300:238 0.00325265796
244 mesh_300:239 0.00325265796
245 mesh_300:240 0.00325265796
246 mesh_300:241 0.00325265796
247 mesh_300:242 0.00325265796
248 mesh_300:243 0.00325265796
249 mesh_300:244 0.00325265796
250 mesh_300:245 0.00325265796
251 mesh_300:246 0.00325265796
252 mesh_300:247 0.00325265796
253 mesh_300:248 0.00325265796
254 mesh_300:249 0.00325265796
255 mesh_300:250 0.00325265796
256 mesh_300:251 0.00325265796
257 mesh_300:252 0.00325265796
258 mesh_300:253 0.00325265796
259 mesh_300:254 0.00325265796
260 mesh_300:255 0.0024052281999999998
261 mesh_300:256 0.0016500482000000002
262 mesh_300:257 0.00325265796
263 mesh_300:258 0.00325265796
264 mesh_300:259 0.00325265796
265 mesh_300:260 0.00325265796
266 mesh_300:261 0.00325265796
267 mesh_300:262 0.00325265796
268 mesh_300:263 0.00325265796
269 mesh_300:264 0.00325265796
270 mesh_300:265 0.00325265796
271 mesh_300:266 0.00325265796
272 mesh_300:267 0.00325265796
273 mesh_300:268 0.00325265796
274 mesh_300:269 0.00325265796
275 mesh_300:270 0.00325265796
276 mesh_300:271 0.00325265796
277 mesh_300:272 0.00325265796
278 mesh_300:273 0.00325265796
279 mesh_300:274 0.00325265796
280 mesh_300:275 0.0024052281999999998
281 mesh_300_ld3:A 0.00124873898
282 mesh_300:276 0.00247375874
283 mesh_300:277 0.00247375874
284 mesh_300:278 0.00247375874
285 mesh_300:279 0.00247375874
286 mesh_300:280 0.00247375874
287 mesh_300:281 0.00247375874
288 mesh_300:282 0.00247375874
289 mesh_300:283 0.00247375874
290 mesh_300:284 0.00247375874
291 mesh_300:285 0.00247375874
292 mesh_300:286 0.00247375874
293 mesh_300:287 0.00247375874
294 mesh_300:288 0.00247375874
295 mesh_300:289 0.00247375874
296 mesh_300:290 0.00247375874
297 mesh_300:291 0.00247375874
298 mesh_300:292 0.00247375874
299 mesh_300:293 0.00247375874
300 mesh_300_ld1:A 0.00162632898
301 mesh_300_drv:Y mesh_300_agg1:1 0.00040566999999999996
302 mesh_300:1 mesh_300_agg1:2 0.0008113399999999999
303 mesh_300_drv:Y mesh_300_agg2:1 0.00037758999999999997
304 mesh_300:19 mesh_300_agg2:2 0.0007551799999999999
305 mesh_300:2 mesh_300_agg1:3 0.0008113399999999999
306 mesh_300:3 mesh_300_agg1:4 0.0008113399999999999
307 mesh_300:4 mesh_300_agg1:5 0.0008113399999999999
308 mesh_300:5 mesh_300_agg1:6 0.0008113399999999999
309 mesh_300:6 mesh_300_agg1:7 0.0008113399999999999
310 mesh_300:7 mesh_300_agg1:8 0.0008113399999999999
311 mesh_300:8 mesh_300_agg1:9 0.0008113399999999999
312 mesh_300:9 mesh_300_agg1:10 0.0008113399999999999
313 mesh_300:10 mesh_300_agg1:11 0.0008113399999999999
314 mesh_300:11 mesh_300_agg1:12 0.0008113399999999999
315 mesh_300:12 mesh_300_agg1:13 0.0008113399999999999
316 mesh_300:13 mesh_300_agg1:14 0.0008113399999999999
317 mesh_300:14 mesh_300_agg1:15 0.0008113399999999999
318 mesh_300:15 mesh_300_agg1:16 0.0008113399999999999
319 mesh_300:16 mesh_300_agg1:17 0.0008113399999999999
320 mesh_300:17 mesh_300_agg1:18 0.0008113399999999999
321 mesh_300:18 mesh_300_agg1:19 0.0008113399999999999
322 mesh_300_ld2:A mesh_300_agg1:20 0.00040566999999999996
323 mesh_300:39 mesh_300_agg2:3 0.0007551799999999999
324 mesh_300:59 mesh_300_agg2:4 0.0007551799999999999
325 mesh_300:78 mesh_300_agg2:5 0.0007551799999999999
326 mesh_300:98 mesh_300_agg2:6 0.0007551799999999999
327 mesh_300:118 mesh_300_agg2:7 0.0007551799999999999
328 mesh_300:138 mesh_300_agg2:8 0.0007551799999999999
329 mesh_300:157 mesh_300_agg2:9 0.0007551799999999999
330 mesh_300:177 mesh_300_agg2:10 0.0007551799999999999
331 mesh_300:197 mesh_300_agg2:11 0.0007551799999999999
332 mesh_300:217 mesh_300_agg2:12 0.0007551799999999999
333 mesh_300:236 mesh_300_agg2:13 0.0007551799999999999
334 mesh_300:256 mesh_300_agg2:14 0.0007551799999999999
335 mesh_300_ld3:A mesh_300_agg2:15 0.00037758999999999997
*RES
1 mesh_300_drv:Y mesh_300:1 17.85714285714285
2 mesh_300_drv:Y mesh_300:19 22.357142857142854
3 mesh_300:1 mesh_300:2 17.85714285714285
4 mesh_300:1 mesh_300:20 22.357142857142854
5 mesh_300:2 mesh_300:3 17.85714285714285
6 mesh_300:2 mesh_300:21 22.357142857142854
7 mesh_300:3 mesh_300:4 17.85714285714285
8 mesh_300:3 mesh_300:22 22.357142857142854
9 mesh_300:4 mesh_300:5 17.85714285714285
10 mesh_300:4 mesh_300:23 22.357142857142854
11 mesh_300:5 mesh_300:6 17.85714285714285
12 mesh_300:5 mesh_300:24 22.357142857142854
13 mesh_300:6 mesh_300:7 17.85714285714285
14 mesh_300:6 mesh_300:25 22.357142857142854
15 mesh_300:7 mesh_300:8 17.85714285714285
16 mesh_300:7 mesh_300:26 22.357142857142854
17 mesh_300:8 mesh_300:9 17.85714285714285
18 mesh_300:8 mesh_300:27 22.357142857142854
19 mesh_300:9 mesh_300:10 17.85714285714285
20 mesh_300:9 mesh_300:28 22.357142857142854
21 mesh_300:10 mesh_300:11 17.85714285714285
22 mesh_300:10 mesh_300:29 22.357142857142854
23 mesh_300:11 mesh_300:12 17.85714285714285
24 mesh_300:11 mesh_300:30 22.357142857142854
25 mesh_300:12 mesh_300:13 17.85714285714285
26 mesh_300:12 mesh_300:31 22.357142857142854
27 mesh_300:13 mesh_300:14 17.85714285714285
28 mesh_300:13 mesh_300:32 22.357142857142854
29 mesh_300:14 mesh_300:15 17.85714285714285
30 mesh_300:14 mesh_300:33 22.357142857142854
31 mesh_300:15 mesh_300:16 17.85714285714285
32 mesh_300:15 mesh_300:34 22.357142857142854
33 mesh_300:16 mesh_300:17 17.85714285714285
34 mesh_300:16 mesh_300:35 22.357142857142854
35 mesh_300:17 mesh_300:18 17.85714285714285
36 mesh_300:17 mesh_300:36 22.357142857142854
37 mesh_300:18 mesh_300_ld2:A 17.85714285714285
38 mesh_300:18 mesh_300:37 22.357142857142854
39 mesh_300_ld2:A mesh_300:38 22.357142857142854
40 mesh_300:19 mesh_300:20 17.85714285714285
41 mesh_300:19 mesh_300:39 22.357142857142854
42 mesh_300:20 mesh_300:21 17.85714285714285
43 mesh_300:20 mesh_300:40 22.357142857142854
44 mesh_300:21 mesh_300:22 17.85714285714285
45 mesh_300:21 mesh_300:41 22.357142857142854
46 mesh_300:22 mesh_300:23 17.85714285714285
47 mesh_300:22 mesh_300:42 22.357142857142854
48 mesh_300:23 mesh_300:24 17.85714285714285
49 mesh_300:23 mesh_300:43 22.357142857142854
50 mesh_300:24 mesh_300:25 17.85714285714285
51 mesh_300:24 mesh_300:44 22.357142857142854
52 mesh_300:25 mesh_300:26 17.85714285714285
53 mesh_300:25 mesh_300:45 22.357142857142854
54 mesh_300:26 mesh_300:27 17.85714285714285
55 mesh_300:26 mesh_300:46 22.357142857142854
56 mesh_300:27 mesh_300:28 17.85714285714285
57 mesh_300:27 mesh_300:47 22.357142857142854
58 mesh_300:28 mesh_300:29 17.85714285714285
59 mesh_300:28 mesh_300:48 22.357142857142854
60 mesh_300:29 mesh_300:30 17.85714285714285
61 mesh_300:29 mesh_300:49 22.357142857142854
62 mesh_300:30 mesh_300:31 17.85714285714285
63 mesh_300:30 mesh_300:50 22.357142857142854
64 mesh_300:31 mesh_300:32 17.85714285714285
65 mesh_300:31 mesh_300:51 22.357142857142854
66 mesh_300:32 mesh_300:33 17.85714285714285
67 mesh_300:32 mesh_300:52 22.357142857142854
68 mesh_300:33 mesh_300:34 17.85714285714285
69 mesh_300:33 mesh_300:53 22.357142857142854
70 mesh_300:34 mesh_300:35 17.85714285714285
71 mesh_300:34 mesh_300:54 22.357142857142854
72 mesh_300:35 mesh_300:36 17.85714285714285
73 mesh_300:35 mesh_300:55 22.357142857142854
74 mesh_300:36 mesh_300:37 17.85714285714285
75 mesh_300:36 mesh_300:56 22.357142857142854
76 mesh_300:37 mesh_300:38 17.85714285714285
77 mesh_300:37 mesh_300:57 22.357142857142854
78 mesh_300:38 mesh_300:58 22.357142857142854
79 mesh_300:39 mesh_300:40 17.85714285714285
80 mesh_300:39 mesh_300:59 22.357142857142854
81 mesh_300:40 mesh_300:41 17.85714285714285
82 mesh_300:40 mesh_300:60 22.357142857142854
83 mesh_300:41 mesh_300:42 17.85714285714285
84 mesh_300:41 mesh_300:61 22.357142857142854
85 mesh_300:42 mesh_300:43 17.85714285714285
86 mesh_300:42 mesh_300:62 22.357142857142854
87 mesh_300:43 mesh_300:44 17.85714285714285
88 mesh_300:43 mesh_300:63 22.357142857142854
89 mesh_300:44 mesh_300:45 17.85714285714285
90 mesh_300:44 mesh_300:64 22.357142857142854
91 mesh_300:45 mesh_300:46 17.85714285714285
92 mesh_300:45 mesh_300:65 22.357142857142854
93 mesh_300:46 mesh_300:47 17.85714285714285
94 mesh_300:46 mesh_300:66 22.357142857142854
95 mesh_300:47 mesh_300:48 17.85714285714285
96 mesh_300:47 mesh_300:67 22.357142857142854
97 mesh_300:48 mesh_300:49 17.85714285714285
98 mesh_300:48 mesh_300:68 22.357142857142854
99 mesh_300:49 mesh_300:50 17.85714285714285
100 mesh_300:49 mesh_300:69 22.357142857142854
101 mesh_300:50 mesh_300:51 17.85714285714285
102 mesh_300:50 mesh_300:70 22.357142857142854
103 mesh_300:51 mesh_300:52 17.85714285714285
104 mesh_300:51 mesh_300:71 22.357142857142854
105 mesh_300:52 mesh_300:53 17.85714285714285
106 mesh_300:52 mesh_300:72 22.357142857142854
107 mesh_300:53 mesh_300:54 17.85714285714285
108 mesh_300:53 mesh_300:73 22.357142857142854
109 mesh_300:54 mesh_300:55 17.85714285714285
110 mesh_300:54 mesh_300_ld5:A 22.357142857142854
111 mesh_300:55 mesh_300:56 17.85714285714285
112 mesh_300:55 mesh_300:74 22.357142857142854
113 mesh_300:56 mesh_300:57 17.85714285714285
114 mesh_300:56 mesh_300:75 22.357142857142854
115 mesh_300:57 mesh_300:58 17.85714285714285
116 mesh_300:57 mesh_300:76 22.357142857142854
117 mesh_300:58 mesh_300:77 22.357142857142854
118 mesh_300:59 mesh_300:60 17.85714285714285
119 mesh_300:59 mesh_300:78 22.357142857142854
120 mesh_300:60 mesh_300:61 17.85714285714285
121 mesh_300:60 mesh_300:79 22.357142857142854
122 mesh_300:61 mesh_300:62 17.85714285714285
123 mesh_300:61 mesh_300:80 22.357142857142854
124 mesh_300:62 mesh_300:63 17.85714285714285
125 mesh_300:62 mesh_300:81 22.357142857142854
126 mesh_300:63 mesh_300:64 17.85714285714285
127 mesh_300:63 mesh_300:82 22.357142857142854
128 mesh_300:64 mesh_300:65 17.85714285714285
129 mesh_300:64 mesh_300:83 22.357142857142854
130 mesh_300:65 mesh_300:66 17.85714285714285
131 mesh_300:65 mesh_300:84 22.357142857142854
132 mesh_300:66 mesh_300:67 17.85714285714285
133 mesh_300:66 mesh_300:85 22.357142857142854
134 mesh_300:67 mesh_300:68 17.85714285714285
135 mesh_300:67 mesh_300:86 22.357142857142854
136 mesh_300:68 mesh_300:69 17.85714285714285
137 mesh_300:68 mesh_300:87 22.357142857142854
138 mesh_300:69 mesh_300:70 17.85714285714285
139 mesh_300:69 mesh_300:88 22.357142857142854
140 mesh_300:70 mesh_300:71 17.85714285714285
141 mesh_300:70 mesh_300:89 22.357142857142854
142 mesh_300:71 mesh_300:72 17.85714285714285
143 mesh_300:71 mesh_300:90 22.357142857142854
144 mesh_300:72 mesh_300:73 17.85714285714285
145 mesh_300:72 mesh_300:91 22.357142857142854
146 mesh_300:73 mesh_300_ld5:A 17.85714285714285
147 mesh_300:73 mesh_300:92 22.357142857142854
148 mesh_300_ld5:A mesh_300:74 17.85714285714285
149 mesh_300_ld5:A mesh_300:93 22.357142857142854
150 mesh_300:74 mesh_300:75 17.85714285714285
151 mesh_300:74 mesh_300:94 22.357142857142854
152 mesh_300:75 mesh_300:76 17.85714285714285
153 mesh_300:75 mesh_300:95 22.357142857142854
154 mesh_300:76 mesh_300:77 17.85714285714285
155 mesh_300:76 mesh_300:96 22.357142857142854
156 mesh_300:77 mesh_300:97 22.357142857142854
157 mesh_300:78 mesh_300:79 17.85714285714285
158 mesh_300:78 mesh_300:98 22.357142857142854
159 mesh_300:79 mesh_300:80 17.85714285714285
160 mesh_300:79 mesh_300:99 22.357142857142854
161 mesh_300:80 mesh_300:81 17.85714285714285
162 mesh_300:80 mesh_300:100 22.357142857142854
163 mesh_300:81 mesh_300:82 17.85714285714285
164 mesh_300:81 mesh_300:101 22.357142857142854
165 mesh_300:82 mesh_300:83 17.85714285714285
166 mesh_300:82 mesh_300:102 22.357142857142854
167 mesh_300:83 mesh_300:84 17.85714285714285
168 mesh_300:83 mesh_300:103 22.357142857142854
169 mesh_300:84 mesh_300:85 17.85714285714285
170 mesh_300:84 mesh_300:104 22.357142857142854
171 mesh_300:85 mesh_300:86 17.85714285714285
172 mesh_300:85 mesh_300:105 22.357142857142854
173 mesh_300:86 mesh_300:87 17.85714285714285
174 mesh_300:86 mesh_300:106 22.357142857142854
175 mesh_300:87 mesh_300:88 17.85714285714285
176 mesh_300:87 mesh_300:107 22.357142857142854
177 mesh_300:88 mesh_300:89 17.85714285714285
178 mesh_300:88 mesh_300:108 22.357142857142854
179 mesh_300:89 mesh_300:90 17.85714285714285
180 mesh_300:89 mesh_300:109 22.357142857142854
181 mesh_300:90 mesh_300:91 17.85714285714285
182 mesh_300:90 mesh_300:110 22.357142857142854
183 mesh_300:91 mesh_300:92 17.85714285714285
184 mesh_300:91 mesh_300:111 22.357142857142854
185 mesh_300:92 mesh_300:93 17.85714285714285
186 mesh_300:92 mesh_300:112 22.357142857142854
187 mesh_300:93 mesh_300:94 17.85714285714285
188 mesh_300:93 mesh_300:113 22.357142857142854
189 mesh_300:94 mesh_300:95 17.85714285714285
190 mesh_300:94 mesh_300:114 22.357142857142854
191 mesh_300:95 mesh_300:96 17.85714285714285
192 mesh_300:95 mesh_300:115 22.357142857142854
193 mesh_300:96 mesh_300:97 17.85714285714285
194 mesh_300:96 mesh_300:116 22.357142857142854
195 mesh_300:97 mesh_300:117 22.357142857142854
196 mesh_300:98 mesh_300:99 17.85714285714285
197 mesh_300:98 mesh_300:118 22.357142857142854
198 mesh_300:99 mesh_300:100 17.85714285714285
199 mesh_300:99 mesh_300:119 22.357142857142854
200 mesh_300:100 mesh_300:101 17.85714285714285
201 mesh_300:100 mesh_300:120 22.357142857142854
202 mesh_300:101 mesh_300:102 17.85714285714285
203 mesh_300:101 mesh_300:121 22.357142857142854
204 mesh_300:102 mesh_300:103 17.85714285714285
205 mesh_300:102 mesh_300:122 22.357142857142854
206 mesh_300:103 mesh_300:104 17.85714285714285
207 mesh_300:103 mesh_300:123 22.357142857142854
208 mesh_300:104 mesh_300:105 17.85714285714285
209 mesh_300:104 mesh_300:124 22.357142857142854
210 mesh_300:105 mesh_300:106 17.85714285714285
211 mesh_300:105 mesh_300:125 22.357142857142854
212 mesh_300:106 mesh_300:107 17.85714285714285
213 mesh_300:106 mesh_300:126 22.357142857142854
214 mesh_300:107 mesh_300:108 17.85714285714285
215 mesh_300:107 mesh_300:127 22.357142857142854
216 mesh_300:108 mesh_300:109 17.85714285714285
217 mesh_300:108 mesh_300:128 22.357142857142854
218 mesh_300:109 mesh_300:110 17.85714285714285
219 mesh_300:109 mesh_300:129 22.357142857142854
220 mesh_300:110 mesh_300:111 17.85714285714285
221 mesh_300:110 mesh_300:130 22.357142857142854
222 mesh_300:111 mesh_300:112 17.85714285714285
223 mesh_300:111 mesh_300:131 22.357142857142854
224 mesh_300:112 mesh_300:113 17.85714285714285
225 mesh_300:112 mesh_300:132 22.357142857142854
226 mesh_300:113 mesh_300:114 17.85714285714285
227 mesh_300:113 mesh_300:133 22.357142857142854
228 mesh_300:114 mesh_300:115 17.85714285714285
229 mesh_300:114 mesh_300:134 22.357142857142854
230 mesh_300:115 mesh_300:116 17.85714285714285
231 mesh_300:115 mesh_300:135 22.357142857142854
232 mesh_300:116 mesh_300:117 17.85714285714285
233 mesh_300:116 mesh_300:136 22.357142857142854
234 mesh_300:117 mesh_300:137 22.357142857142854
235 mesh_300:118 mesh_300:119 17.85714285714285
236 mesh_300:118 mesh_300:138 22.357142857142854
237 mesh_300:119 mesh_300:120 17.85714285714285
238 mesh_300:119 mesh_300:139 22.357142857142854
239 mesh_300:120 mesh_300:121 17.85714285714285
240 mesh_300:120 mesh_300:140 22.357142857142854
241 mesh_300:121 mesh_300:122 17.85714285714285
242 mesh_300:121 mesh_300:141 22.357142857142854
243 mesh_300:122 mesh_300:123 17.85714285714285
244 mesh_300:122 mesh_300:142 22.357142857142854
245 mesh_300:123 mesh_300:124 17.85714285714285
246 mesh_300:123 mesh_300:143 22.357142857142854
247 mesh_300:124 mesh_300:125 17.85714285714285
248 mesh_300:124 mesh_300:144 22.357142857142854
249 mesh_300:125 mesh_300:126 17.85714285714285
250 mesh_300:125 mesh_300:145 22.357142857142854
251 mesh_300:126 mesh_300:127 17.85714285714285
252 mesh_300:126 mesh_300:146 22.357142857142854
253 mesh_300:127 mesh_300:128 17.85714285714285
254 mesh_300:127 mesh_300:147 22.357142857142854
255 mesh_300:128 mesh_300:129 17.85714285714285
256 mesh_300:128 mesh_300_ld4:A 22.357142857142854
257 mesh_300:129 mesh_300:130 17.85714285714285
258 mesh_300:129 mesh_300:148 22.357142857142854
259 mesh_300:130 mesh_300:131 17.85714285714285
260 mesh_300:130 mesh_300:149 22.357142857142854
261 mesh_300:131 mesh_300:132 17.85714285714285
262 mesh_300:131 mesh_300:150 22.357142857142854
263 mesh_300:132 mesh_300:133 17.85714285714285
264 mesh_300:132 mesh_300:151 22.357142857142854
265 mesh_300:133 mesh_300:134 17.85714285714285
266 mesh_300:133 mesh_300:152 22.357142857142854
267 mesh_300:134 mesh_300:135 17.85714285714285
268 mesh_300:134 mesh_300:153 22.357142857142854
269 mesh_300:135 mesh_300:136 17.85714285714285
270 mesh_300:135 mesh_300:154 22.357142857142854
271 mesh_300:136 mesh_300:137 17.85714285714285
272 mesh_300:136 mesh_300:155 22.357142857142854
273 mesh_300:137 mesh_300:156 22.357142857142854
274 mesh_300:138 mesh_300:139 17.85714285714285
275 mesh_300:138 mesh_300:157 22.357142857142854
276 mesh_300:139 mesh_300:140 17.85714285714285
277 mesh_300:139 mesh_300:158 22.357142857142854
278 mesh_300:140 mesh_300:141 17.85714285714285
279 mesh_300:140 mesh_300:159 22.357142857142854
280 mesh_300:141 mesh_300:142 17.85714285714285
281 mesh_300:141 mesh_300:160 22.357142857142854
282 mesh_300:142 mesh_300:143 17.85714285714285
283 mesh_300:142 mesh_300:161 22.357142857142854
284 mesh_300:143 mesh_300:144 17.85714285714285
285 mesh_300:143 mesh_300:162 22.357142857142854
286 mesh_300:144 mesh_300:145 17.85714285714285
287 mesh_300:144 mesh_300:163 22.357142857142854
288 mesh_300:145 mesh_300:146 17.85714285714285
289 mesh_300:145 mesh_300:164 22.357142857142854
290 mesh_300:146 mesh_300:147 17.85714285714285
291 mesh_300:146 mesh_300:165 22.357142857142854
292 mesh_300:147 mesh_300_ld4:A 17.85714285714285
293 mesh_300:147 mesh_300:166 22.357142857142854
294 mesh_300_ld4:A mesh_300:148 17.85714285714285
295 mesh_300_ld4:A mesh_300:167 22.357142857142854
296 mesh_300:148 mesh_300:149 17.85714285714285
297 mesh_300:148 mesh_300:168 22.357142857142854
298 mesh_300:149 mesh_300:150 17.85714285714285
299 mesh_300:149 mesh_300:169 22.357142857142854
300 mesh_300:150 mesh_300:151 17.85714285714285
301 mesh_300:150 mesh_300:170 22.357142857142854
302 mesh_300:151 mesh_300:152 17.85714285714285
303 mesh_300:151 mesh_300:171 22.357142857142854
304 mesh_300:152 mesh_300:153 17.85714285714285
305 mesh_300:152 mesh_300:172 22.357142857142854
306 mesh_300:153 mesh_300:154 17.85714285714285
307 mesh_300:153 mesh_300:173 22.357142857142854
308 mesh_300:154 mesh_300:155 17.85714285714285
309 mesh_300:154 mesh_300:174 22.357142857142854
310 mesh_300:155 mesh_300:156 17.85714285714285
311 mesh_300:155 mesh_300:175 22.357142857142854
312 mesh_300:156 mesh_300:176 22.357142857142854
313 mesh_300:157 mesh_300:158 17.85714285714285
314 mesh_300:157 mesh_300:177 22.357142857142854
315 mesh_300:158 mesh_300:159 17.85714285714285
316 mesh_300:158 mesh_300:178 22.357142857142854
317 mesh_300:159 mesh_300:160 17.85714285714285
318 mesh_300:159 mesh_300:179 22.357142857142854
319 mesh_300:160 mesh_300:161 17.85714285714285
320 mesh_300:160 mesh_300:180 22.357142857142854
321 mesh_300:161 mesh_300:162 17.85714285714285
322 mesh_300:161 mesh_300:181 22.357142857142854
323 mesh_300:162 mesh_300:163 17.85714285714285
324 mesh_300:162 mesh_300:182 22.357142857142854
325 mesh_300:163 mesh_300:164 17.85714285714285
326 mesh_300:163 mesh_300:183 22.357142857142854
327 mesh_300:164 mesh_300:165 17.85714285714285
328 mesh_300:164 mesh_300:184 22.357142857142854
329 mesh_300:165 mesh_300:166 17.85714285714285
330 mesh_300:165 mesh_300:185 22.357142857142854
331 mesh_300:166 mesh_300:167 17.85714285714285
332 mesh_300:166 mesh_300:186 22.357142857142854
333 mesh_300:167 mesh_300:168 17.85714285714285
334 mesh_300:167 mesh_300:187 22.357142857142854
335 mesh_300:168 mesh_300:169 17.85714285714285
336 mesh_300:168 mesh_300:188 22.357142857142854
337 mesh_300:169 mesh_300:170 17.85714285714285
338 mesh_300:169 mesh_300:189 22.357142857142854
339 mesh_300:170 mesh_300:171 17.85714285714285
340 mesh_300:170 mesh_300:190 22.357142857142854
341 mesh_300:171 mesh_300:172 17.85714285714285
342 mesh_300:171 mesh_300:191 22.357142857142854
343 mesh_300:172 mesh_300:173 17.85714285714285
344 mesh_300:172 mesh_300:192 22.357142857142854
345 mesh_300:173 mesh_300:174 17.85714285714285
346 mesh_300:173 mesh_300:193 22.357142857142854
347 mesh_300:174 mesh_300:175 17.85714285714285
348 mesh_300:174 mesh_300:194 22.357142857142854
349 mesh_300:175 mesh_300:176 17.85714285714285
350 mesh_300:175 mesh_300:195 22.357142857142854
351 mesh_300:176 mesh_300:196 22.357142857142854
352 mesh_300:177 mesh_300:178 17.85714285714285
353 mesh_300:177 mesh_300:197 22.357142857142854
354 mesh_300:178 mesh_300:179 17.85714285714285
355 mesh_300:178 mesh_300:198 22.357142857142854
356 mesh_300:179 mesh_300:180 17.85714285714285
357 mesh_300:179 mesh_300:199 22.357142857142854
358 mesh_300:180 mesh_300:181 17.85714285714285
359 mesh_300:180 mesh_300:200 22.357142857142854
360 mesh_300:181 mesh_300:182 17.85714285714285
361 mesh_300:181 mesh_300:201 22.357142857142854
362 mesh_300:182 mesh_300:183 17.85714285714285
363 mesh_300:182 mesh_300:202 22.357142857142854
364 mesh_300:183 mesh_300:184 17.85714285714285
365 mesh_300:183 mesh_300:203 22.357142857142854
366 mesh_300:184 mesh_300:185 17.85714285714285
367 mesh_300:184 mesh_300:204 22.357142857142854
368 mesh_300:185 mesh_300:186 17.85714285714285
369 mesh_300:185 mesh_300:205 22.357142857142854
370 mesh_300:186 mesh_300:187 17.85714285714285
371 mesh_300:186 mesh_300:206 22.357142857142854
372 mesh_300:187 mesh_300:188 17.85714285714285
373 mesh_300:187 mesh_300:207 22.357142857142854
374 mesh_300:188 mesh_300:189 17.85714285714285
375 mesh_300:188 mesh_300:208 22.357142857142854
376 mesh_300:189 mesh_300:190 17.85714285714285
377 mesh_300:189 mesh_300:209 22.357142857142854
378 mesh_300:190 mesh_300:191 17.85714285714285
379 mesh_300:190 mesh_300:210 22.357142857142854
380 mesh_300:191 mesh_300:192 17.85714285714285
381 mesh_300:191 mesh_300:211 22.357142857142854
382 mesh_300:192 mesh_300:193 17.85714285714285
383 mesh_300:192 mesh_300:212 22.357142857142854
384 mesh_300:193 mesh_300:194 17.85714285714285
385 mesh_300:193 mesh_300:213 22.357142857142854
386 mesh_300:194 mesh_300:195 17.85714285714285
387 mesh_300:194 mesh_300:214 22.357142857142854
388 mesh_300:195 mesh_300:196 17.85714285714285
389 mesh_300:195 mesh_300:215 22.357142857142854
390 mesh_300:196 mesh_300:216 22.357142857142854
391 mesh_300:197 mesh_300:198 17.85714285714285
392 mesh_300:197 mesh_300:217 22.357142857142854
393 mesh_300:198 mesh_300:199 17.85714285714285
394 mesh_300:198 mesh_300:218 22.357142857142854
395 mesh_300:199 mesh_300:200 17.85714285714285
396 mesh_300:199 mesh_300:219 22.357142857142854
397 mesh_300:200 mesh_300:201 17.85714285714285
398 mesh_300:200 mesh_300:220 22.357142857142854
399 mesh_300:201 mesh_300:202 17.85714285714285
400 mesh_300:201 mesh_300_ld6:A 22.357142857142854
401 mesh_300:202 mesh_300:203 17.85714285714285
402 mesh_300:202 mesh_300:221 22.357142857142854
403 mesh_300:203 mesh_300:204 17.85714285714285
404 mesh_300:203 mesh_300:222 22.357142857142854
405 mesh_300:204 mesh_300:205 17.85714285714285
406 mesh_300:204 mesh_300:223 22.357142857142854
407 mesh_300:205 mesh_300:206 17.85714285714285
408 mesh_300:205 mesh_300:224 22.357142857142854
409 mesh_300:206 mesh_300:207 17.85714285714285
410 mesh_300:206 mesh_300:225 22.357142857142854
411 mesh_300:207 mesh_300:208 17.85714285714285
412 mesh_300:207 mesh_300:226 22.357142857142854
413 mesh_300:208 mesh_300:209 17.85714285714285
414 mesh_300:208 mesh_300:227 22.357142857142854
415 mesh_300:209 mesh_300:210 17.85714285714285
416 mesh_300:209 mesh_300:228 22.357142857142854
417 mesh_300:210 mesh_300:211 17.85714285714285
418 mesh_300:210 mesh_300:229 22.357142857142854
419 mesh_300:211 mesh_300:212 17.85714285714285
420 mesh_300:211 mesh_300:230 22.357142857142854
421 mesh_300:212 mesh_300:213 17.85714285714285
422 mesh_300:212 mesh_300:231 22.357142857142854
423 mesh_300:213 mesh_300:214 17.85714285714285
424 mesh_300:213 mesh_300:232 22.357142857142854
425 mesh_300:214 mesh_300:215 17.85714285714285
426 mesh_300:214 mesh_300:233 22.357142857142854
427 mesh_300:215 mesh_300:216 17.85714285714285
428 mesh_300:215 mesh_300:234 22.357142857142854
429 mesh_300:216 mesh_300:235 22.357142857142854
430 mesh_300:217 mesh_300:218 17.85714285714285
431 mesh_300:217 mesh_300:236 22.357142857142854
432 mesh_300:218 mesh_300:219 17.85714285714285
433 mesh_300:218 mesh_300:237 22.357142857142854
434 mesh_300:219 mesh_300:220 17.85714285714285
435 mesh_300:219 mesh_300:238 22.357142857142854
436 mesh_300:220 mesh_300_ld6:A 17.85714285714285
437 mesh_300:220 mesh_300:239 22.357142857142854
438 mesh_300_ld6:A mesh_300:221 17.85714285714285
439 mesh_300_ld6:A mesh_300:240 22.357142857142854
440 mesh_300:221 mesh_300:222 17.85714285714285
441 mesh_300:221 mesh_300:241 22.357142857142854
442 mesh_300:222 mesh_300:223 17.85714285714285
443 mesh_300:222 mesh_300:242 22.357142857142854
444 mesh_300:223 mesh_300:224 17.85714285714285
445 mesh_300:223 mesh_300:243 22.357142857142854
446 mesh_300:224 mesh_300:225 17.85714285714285
447 mesh_300:224 mesh_300:244 22.357142857142854
448 mesh_300:225 mesh_300:226 17.85714285714285
449 mesh_300:225 mesh_300:245 22.357142857142854
450 mesh_300:226 mesh_300:227 17.85714285714285
451 mesh_300:226 mesh_300:246 22.357142857142854
452 mesh_300:227 mesh_300:228 17.85714285714285
453 mesh_300:227 mesh_300:247 22.357142857142854
454 mesh_300:228 mesh_300:229 17.85714285714285
455 mesh_300:228 mesh_300:248 22.357142857142854
456 mesh_300:229 mesh_300:230 17.85714285714285
457 mesh_300:229 mesh_300:249 22.357142857142854
458 mesh_300:230 mesh_300:231 17.85714285714285
459 mesh_300:230 mesh_300:250 22.357142857142854
460 mesh_300:231 mesh_300:232 17.85714285714285
461 mesh_300:231 mesh_300:251 22.357142857142854
462 mesh_300:232 mesh_300:233 17.85714285714285
463 mesh_300:232 mesh_300:252 22.357142857142854
464 mesh_300:233 mesh_300:234 17.85714285714285
465 mesh_300:233 mesh_300:253 22.357142857142854
466 mesh_300:234 mesh_300:235 17.85714285714285
467 mesh_300:234 mesh_300:254 22.357142857142854
468 mesh_300:235 mesh_300:255 22.357142857142854
469 mesh_300:236 mesh_300:237 17.85714285714285
470 mesh_300:236 mesh_300:256 22.357142857142854
471 mesh_300:237 mesh_300:238 17.85714285714285
472 mesh_300:237 mesh_300:257 22.357142857142854
473 mesh_300:238 mesh_300:239 17.85714285714285
474 mesh_300:238 mesh_300:258 22.357142857142854
475 mesh_300:239 mesh_300:240 17.85714285714285
476 mesh_300:239 mesh_300:259 22.357142857142854
477 mesh_300:240 mesh_300:241 17.85714285714285
478 mesh_300:240 mesh_300:260 22.357142857142854
479 mesh_300:241 mesh_300:242 17.85714285714285
480 mesh_300:241 mesh_300:261 22.357142857142854
481 mesh_300:242 mesh_300:243 17.85714285714285
482 mesh_300:242 mesh_300:262 22.357142857142854
483 mesh_300:243 mesh_300:244 17.85714285714285
484 mesh_300:243 mesh_300:263 22.357142857142854
485 mesh_300:244 mesh_300:245 17.85714285714285
486 mesh_300:244 mesh_300:264 22.357142857142854
487 mesh_300:245 mesh_300:246 17.85714285714285
488 mesh_300:245 mesh_300:265 22.357142857142854
489 mesh_300:246 mesh_300:247 17.85714285714285
490 mesh_300:246 mesh_300:266 22.357142857142854
491 mesh_300:247 mesh_300:248 17.85714285714285
492 mesh_300:247 mesh_300:267 22.357142857142854
493 mesh_300:248 mesh_300:249 17.85714285714285
494 mesh_300:248 mesh_300:268 22.357142857142854
495 mesh_300:249 mesh_300:250 17.85714285714285
496 mesh_300:249 mesh_300:269 22.357142857142854
497 mesh_300:250 mesh_300:251 17.85714285714285
498 mesh_300:250 mesh_300:270 22.357142857142854
499 mesh_300:251 mesh_300:252 17.85714285714285
500 mesh_300:251 mesh_300:271 22.357142857142854
501 mesh_300:252 mesh_300:253 17.85714285714285
502 mesh_300:252 mesh_300:272 22.357142857142854
503 mesh_300:253 mesh_300:254 17.85714285714285
504 mesh_300:253 mesh_300:273 22.357142857142854
505 mesh_300:254 mesh_300:255 17.85714285714285
506 mesh_300:254 mesh_300:274 22.357142857142854
507 mesh_300:255 mesh_300:275 22.357142857142854
508 mesh_300:256 mesh_300:257 17.85714285714285
509 mesh_300:256 mesh_300_ld3:A 22.357142857142854
510 mesh_300:257 mesh_300:258 17.85714285714285
511 mesh_300:257 mesh_300:276 22.357142857142854
512 mesh_300:258 mesh_300:259 17.85714285714285
513 mesh_300:258 mesh_300:277 22.357142857142854
514 mesh_300:259 mesh_300:260 17.85714285714285
515 mesh_300:259 mesh_300:278 22.357142857142854
516 mesh_300:260 mesh_300:261 17.85714285714285
517 mesh_300:260 mesh_300:279 22.357142857142854
518 mesh_300:261 mesh_300:262 17.85714285714285
519 mesh_300:261 mesh_300:280 22.357142857142854
520 mesh_300:262 mesh_300:263 17.85714285714285
521 mesh_300:262 mesh_300:281 22.357142857142854
522 mesh_300:263 mesh_300:264 17.85714285714285
523 mesh_300:263 mesh_300:282 22.357142857142854
524 mesh_300:264 mesh_300:265 17.85714285714285
525 mesh_300:264 mesh_300:283 22.357142857142854
526 mesh_300:265 mesh_300:266 17.85714285714285
527 mesh_300:265 mesh_300:284 22.357142857142854
528 mesh_300:266 mesh_300:267 17.85714285714285
529 mesh_300:266 mesh_300:285 22.357142857142854
530 mesh_300:267 mesh_300:268 17.85714285714285
531 mesh_300:267 mesh_300:286 22.357142857142854
532 mesh_300:268 mesh_300:269 17.85714285714285
533 mesh_300:268 mesh_300:287 22.357142857142854
534 mesh_300:269 mesh_300:270 17.85714285714285
535 mesh_300:269 mesh_300:288 22.357142857142854
536 mesh_300:270 mesh_300:271 17.85714285714285
537 mesh_300:270 mesh_300:289 22.357142857142854
538 mesh_300:271 mesh_300:272 17.85714285714285
539 mesh_300:271 mesh_300:290 22.357142857142854
540 mesh_300:272 mesh_300:273 17.85714285714285
541 mesh_300:272 mesh_300:291 22.357142857142854
542 mesh_300:273 mesh_300:274 17.85714285714285
543 mesh_300:273 mesh_300:292 22.357142857142854
544 mesh_300:274 mesh_300:275 17.85714285714285
545 mesh_300:274 mesh_300:293 22.357142857142854
546 mesh_300:275 mesh_300_ld1:A 22.357142857142854
547 mesh_300_ld3:A mesh_300:276 17.85714285714285
548 mesh_300:276 mesh_300:277 17.85714285714285
549 mesh_300:277 mesh_300:278 17.85714285714285
550 mesh_300:278 mesh_300:279 17.85714285714285
551 mesh_300:279 mesh_300:280 17.85714285714285
552 mesh_300:280 mesh_300:281 17.85714285714285
553 mesh_300:281 mesh_300:282 17.85714285714285
554 mesh_300:282 mesh_300:283 17.85714285714285
555 mesh_300:283 mesh_300:284 17.85714285714285
556 mesh_300:284 mesh_300:285 17.85714285714285
557 mesh_300:285 mesh_300:286 17.85714285714285
558 mesh_300:286 mesh_300:287 17.85714285714285
559 mesh_300:287 mesh_300:288 17.85714285714285
560 mesh_300:288 mesh_300:289 17.85714285714285
561 mesh_300:289 mesh_300:290 17.85714285714285
562 mesh_300:290 mesh_300:291 17.85714285714285
563 mesh_300:291 mesh_300:292 17.85714285714285
564 mesh_300:292 mesh_300:293 17.85714285714285
565 mesh_300:293 mesh_300_ld1:A 17.85714285714285
*END
