*SPEF "IEEE 1481-1998"
*DESIGN "tree_300"
*DATE ""
*VENDOR "SORREL"
*PROGRAM "sorrel generate"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET tree_300 48.0563792
*CONN
*I tree_300_drv:X O
*I tree_300_s3:A I
*I tree_300_s5:A I
*I tree_300_s4:A I
*I tree_300_s1:A I
*I tree_300_s2:A I
*I tree_300_s6:A I
*CAP
1 tree_300_drv:X 0.1694984
2 tree_300:1 0.07797
3 tree_300:2 0.1694984
4 tree_300:3 0.07797
5 tree_300:4 0.07797
6 tree_300:5 0.0847492
7 tree_300:6 0.07797
8 tree_300_s5:A 0.0847492
9 tree_300:7 0.07797
10 tree_300:8 0.0847492
11 tree_300:9 0.07797
12 tree_300:10 0.07797
13 tree_300:11 0.0847492
14 tree_300:12 0.07797
15 tree_300:13 0.07797
16 tree_300:14 0.07797
17 tree_300:15 0.0847492
18 tree_300:16 0.15594
19 tree_300_s6:A 0.0847492
20 tree_300:17 0.1694984
21 tree_300:18 0.1694984
22 tree_300:19 0.1694984
23 tree_300:20 0.1694984
24 tree_300:21 0.1694984
25 tree_300:22 0.1694984
26 tree_300:23 0.1694984
27 tree_300:24 0.1694984
28 tree_300:25 0.1694984
29 tree_300:26 0.1694984
30 tree_300:27 0.1694984
31 tree_300:28 0.15594
32 tree_300:29 0.15594
33 tree_300:30 0.15594
34 tree_300:31 0.15594
35 tree_300:32 0.15594
36 tree_300:33 0.15594
37 tree_300:34 0.1694984
38 tree_300:35 0.1694984
39 tree_300:36 0.1694984
40 tree_300:37 0.1694984
41 tree_300:38 0.1694984
42 tree_300:39 0.1694984
43 tree_300:40 0.1694984
44 tree_300:41 0.1694984
45 tree_300:42 0.1694984
46 tree_300:43 0.1694984
47 tree_300:44 0.1694984
48 tree_300:45 0.1694984
49 tree_300:46 0.1694984
50 tree_300:47 0.1694984
51 tree_300:48 0.1694984
52 tree_300:49 0.1694984
53 tree_300:50 0.1694984
54 tree_300:51 0.1694984
55 tree_300:52 0.1694984
56 tree_300:53 0.1694984
57 tree_300:54 0.1694984
58 tree_300:55 0.1694984
59 tree_300:56 0.1694984
60 tree_300:57 0.1694984
61 tree_300:58 0.1694984
62 tree_300:59 0.15594
63 tree_300:60 0.15594
64 tree_300:61 0.15594
65 tree_300:62 0.15594
66 tree_300:63 0.15594
67 tree_300:64 0.15594
68 tree_300:65 0.15594
69 tree_300:66 0.15594
70 tree_300:67 0.15594
71 tree_300:68 0.15594
72 tree_300:69 0.15594
73 tree_300:70 0.15594
74 tree_300:71 0.15594
75 tree_300:72 0.15594
76 tree_300:73 0.15594
77 tree_300:74 0.15594
78 tree_300:75 0.15594
79 tree_300:76 0.15594
80 tree_300:77 0.15594
81 tree_300:78 0.15594
82 tree_300:79 0.15594
83 tree_300:80 0.15594
84 tree_300:81 0.15594
85 tree_300:82 0.15594
86 tree_300:83 0.1694984
87 tree_300:84 0.1694984
88 tree_300:85 0.15594
89 tree_300:86 0.15594
90 tree_300:87 0.15594
91 tree_300:88 0.15594
92 tree_300:89 0.15594
93 tree_300:90 0.15594
94 tree_300:91 0.15594
95 tree_300:92 0.15594
96 tree_300:93 0.15594
97 tree_300:94 0.15594
98 tree_300:95 0.15594
99 tree_300:96 0.15594
100 tree_300:97 0.15594
101 tree_300:98 0.15594
102 tree_300:99 0.15594
103 tree_300:100 0.15594
104 tree_300:101 0.15594
105 tree_300:102 0.15594
106 tree_300:103 0.15594
107 tree_300:104 0.15594
108 tree_300:105 0.15594
109 tree_300:106 0.15594
110 tree_300:107 0.15594
111 tree_300:108 0.15594
112 tree_300:109 0.15594
113 tree_300:110 0.15594
114 tree_300:111 0.15594
115 tree_300:112 0.1694984
116 tree_300:113 0.1694984
117 tree_300:114 0.1694984
118 tree_300:115 0.1694984
119 tree_300:116 0.1694984
120 tree_300:117 0.1694984
121 tree_300:118 0.1694984
122 tree_300:119 0.1694984
123 tree_300:120 0.1694984
124 tree_300:121 0.1694984
125 tree_300:122 0.1694984
126 tree_300:123 0.1694984
127 tree_300:124 0.1694984
128 tree_300:125 0.1694984
129 tree_300:126 0.1694984
130 tree_300:127 0.1694984
131 tree_300:128 0.1694984
132 tree_300:129 0.1694984
133 tree_300:130 0.1694984
134 tree_300:131 0.1694984
135 tree_300:132 0.1694984
136 tree_300:133 0.1694984
137 tree_300:134 0.1694984
138 tree_300:135 0.1694984
139 tree_300:136 0.1694984
140 tree_300:137 0.1694984
141 tree_300:138 0.1694984
142 tree_300:139 0.1694984
143 tree_300:140 0.1694984
144 tree_300:141 0.1694984
145 tree_300:142 0.1694984
146 tree_300:143 0.1694984
147 tree_300:144 0.1694984
148 tree_300:145 0.1694984
149 tree_300:146 0.1694984
150 tree_300:147 0.1694984
151 tree_300:148 0.1694984
152 tree_300:149 0.1694984
153 tree_300:150 0.1694984
154 tree_300:151 0.1694984
155 tree_300:152 0.1694984
156 tree_300:153 0.1694984
157 tree_300:154 0.1694984
158 tree_300:155 0.1694984
159 tree_300:156 0.1694984
160 tree_300:157 0.1694984
161 tree_300:158 0.1694984
162 tree_300:159 0.1694984
163 tree_300:160 0.1694984
164 tree_300:161 0.1694984
165 tree_300:162 0.15594
166 tree_300:163 0.15594
167 tree_300:164 0.15594
168 tree_300:165 0.15594
169 tree_300:166 0.15594
170 tree_300:167 0.15594
171 tree_300:168 0.15594
172 tree_300:169 0.15594
173 tree_300:170 0.15594
174 tree_300:171 0.15594
175 tree_300:172 0.15594
176 tree_300:173 0.15594
177 tree_300:174 0.15594
178 tree_300:175 0.15594
179 tree_300:176 0.15594
180 tree_300:177 0.15594
181 tree_300:178 0.15594
182 tree_300:179 0.15594
183 tree_300:180 0.15594
184 tree_300:181 0.15594
185 tree_300:182 0.15594
186 tree_300:183 0.15594
187 tree_300:184 0.15594
188 tree_300:185 0.15594
189 tree_300:186 0.15594
190 tree_300:187 0.15594
191 tree_300:188 0.15594
192 tree_300:189 0.15594
193 tree_300:190 0.15594
194 tree_300:191 0.15594
195 tree_300:192 0.15594
196 tree_300:193 0.15594
197 tree_300:194 0.15594
198 tree_300:195 0.15594
199 tree_300:196 0.15594
200 tree_300:197 0.15594
201 tree_300:198 0.15594
202 tree_300:199 0.15594
203 tree_300:200 0.15594
204 tree_300:201 0.15594
205 tree_300:202 0.15594
206 tree_300:203 0.15594
207 tree_300:204 0.15594
208 tree_300:205 0.15594
209 tree_300:206 0.15594
210 tree_300:207 0.15594
211 tree_300:208 0.15594
212 tree_300:209 0.15594
213 tree_300:210 0.15594
214 tree_300:211 0.15594
215 tree_300:212 0.15594
216 tree_300:213 0.15594
217 tree_300:214 0.15594
218 tree_300:215 0.15594
219 tree_300:216 0.15594
220 tree_300:217 0.15594
221 tree_300:218 0.15594
222 tree_300:219 0.15594
223 tree_300:220 0.15594
224 tree_300:221 0.15594
225 tree_300:222 0.15594
226 tree_300:223 0.15594
227 tree_300:224 0.15594
228 tree_300:225 0.15594
229 tree_300:226 0.15594
230 tree_300:227 0.15594
231 tree_300:228 0.15594
232 tree_300:229 0.15594
233 tree_300:230 0.1694984
234 tree_300:231 0.1694984
235 tree_300:232 0.1694984
236 tree_300:233 0.1694984
237 tree_300:234 0.1694984
238 tree_300:235 0.1694984
239 tree_300:236 0.1694984
240 tree_300:237 0.1694984
241 tree_300:238 0.1694984
242 tree_300:239 0.1694984
243 tree_300:240 0.1694984
244 tree_300:241 0.1694984
245 tree_300:242 0.1694984
246 tree_300:243 0.1694984
247 tree_300:244 0.1694984
248 tree_300:245 0.1694984
249 tree_300:246 0.1694984
250 tree_300:247 0.1694984
251 tree_300:248 0.1694984
252 tree_300:249 0.1694984
253 tree_300:250 0.1694984
254 tree_300:251 0.1694984
255 tree_300:252 0.1694984
256 tree_300:253 0.1694984
257 tree_300:254 0.1694984
258 tree_300:255 0.1694984
259 tree_300:256 0.1694984
260 tree_300:257 0.1694984
261 tree_300:258 0.1694984
262 tree_300:259 0.1694984
263 tree_300:260 0.1694984
264 tree_300:261 0.1694984
265 tree_300:262 0.1694984
266 tree_300:263 0.1694984
267 tree_300:264 0.1694984
268 tree_300:265 0.1694984
269 tree_300:266 0.1694984
270 tree_300:267 0.1694984
271 tree_300:268 0.1694984
272 tree_300:269 0.1694984
273 tree_300:270 0.1694984
274 tree_300:271 0.1694984
275 tree_300:272 0.1694984
276 tree_300:273 0.1694984
277 tree_300:274 0.1694984
278 tree_300:275 0.1694984
279 tree_300:276 0.1694984
280 tree_300:277 0.1694984
281 tree_300:278 0.1694984
282 tree_300:279 0.1694984
283 tree_300:280 0.1694984
284 tree_300:281 0.1694984
285 tree_300:282 0.1694984
286 tree_300:283 0.1694984
287 tree_300:284 0.1694984
288 tree_300:285 0.1694984
289 tree_300:286 0.1694984
290 tree_300:287 0.1694984
291 tree_300:288 0.1694984
292 tree_300:289 0.1694984
293 tree_300:290 0.1694984
294 tree_300:291 0.1694984
295 tree_300:292 0.1694984
296 tree_300:293 0.1694984
297 tree_300:294 0.1694984
298 tree_300:295 0.1694984
299 tree_300:296 0.1694984
300 tree_300:297 0.1694984
301 tree_300:298 0.1694984
302 tree_300:299 0.1694984
*RES
1 tree_300_drv:X tree_300:1 2.25
2 tree_300:2 tree_300:3 2.25
3 tree_300_s3:A tree_300:4 2.25
4 tree_300:5 tree_300:6 2.25
5 tree_300_s5:A tree_300:7 2.25
6 tree_300:8 tree_300:9 2.25
7 tree_300_s4:A tree_300:10 2.25
8 tree_300:11 tree_300:12 2.25
9 tree_300_s1:A tree_300:13 2.25
10 tree_300_s2:A tree_300:14 2.25
11 tree_300:15 tree_300:16 2.25
12 tree_300_drv:X tree_300:17 1.78571429
13 tree_300:17 tree_300:18 1.78571429
14 tree_300:18 tree_300:19 1.78571429
15 tree_300:19 tree_300:20 1.78571429
16 tree_300:20 tree_300:21 1.78571429
17 tree_300:21 tree_300:22 1.78571429
18 tree_300:22 tree_300:23 1.78571429
19 tree_300:23 tree_300:24 1.78571429
20 tree_300:24 tree_300:25 1.78571429
21 tree_300:25 tree_300:26 1.78571429
22 tree_300:26 tree_300:27 1.78571429
23 tree_300:27 tree_300:2 1.78571429
24 tree_300:3 tree_300:28 1.78571429
25 tree_300:28 tree_300:29 1.78571429
26 tree_300:29 tree_300:30 1.78571429
27 tree_300:30 tree_300:31 1.78571429
28 tree_300:31 tree_300:32 1.78571429
29 tree_300:32 tree_300:33 1.78571429
30 tree_300:33 tree_300:4 1.78571429
31 tree_300:2 tree_300:34 1.78571429
32 tree_300:34 tree_300:35 1.78571429
33 tree_300:35 tree_300:36 1.78571429
34 tree_300:36 tree_300:37 1.78571429
35 tree_300:37 tree_300:38 1.78571429
36 tree_300:38 tree_300:39 1.78571429
37 tree_300:39 tree_300:40 1.78571429
38 tree_300:40 tree_300:41 1.78571429
39 tree_300:41 tree_300:42 1.78571429
40 tree_300:42 tree_300:43 1.78571429
41 tree_300:43 tree_300:44 1.78571429
42 tree_300:44 tree_300:45 1.78571429
43 tree_300:45 tree_300:46 1.78571429
44 tree_300:46 tree_300:47 1.78571429
45 tree_300:47 tree_300:48 1.78571429
46 tree_300:48 tree_300:49 1.78571429
47 tree_300:49 tree_300:50 1.78571429
48 tree_300:50 tree_300:51 1.78571429
49 tree_300:51 tree_300:52 1.78571429
50 tree_300:52 tree_300:53 1.78571429
51 tree_300:53 tree_300:54 1.78571429
52 tree_300:54 tree_300:55 1.78571429
53 tree_300:55 tree_300:56 1.78571429
54 tree_300:56 tree_300:57 1.78571429
55 tree_300:57 tree_300:58 1.78571429
56 tree_300:58 tree_300:5 1.78571429
57 tree_300:6 tree_300:59 1.78571429
58 tree_300:59 tree_300:60 1.78571429
59 tree_300:60 tree_300:61 1.78571429
60 tree_300:61 tree_300:62 1.78571429
61 tree_300:62 tree_300:63 1.78571429
62 tree_300:63 tree_300:64 1.78571429
63 tree_300:64 tree_300:65 1.78571429
64 tree_300:65 tree_300:66 1.78571429
65 tree_300:66 tree_300:67 1.78571429
66 tree_300:67 tree_300:68 1.78571429
67 tree_300:68 tree_300:69 1.78571429
68 tree_300:69 tree_300:70 1.78571429
69 tree_300:70 tree_300:71 1.78571429
70 tree_300:71 tree_300:72 1.78571429
71 tree_300:72 tree_300:73 1.78571429
72 tree_300:73 tree_300:74 1.78571429
73 tree_300:74 tree_300:75 1.78571429
74 tree_300:75 tree_300:76 1.78571429
75 tree_300:76 tree_300:77 1.78571429
76 tree_300:77 tree_300:78 1.78571429
77 tree_300:78 tree_300:79 1.78571429
78 tree_300:79 tree_300:80 1.78571429
79 tree_300:80 tree_300:81 1.78571429
80 tree_300:81 tree_300:82 1.78571429
81 tree_300:82 tree_300:7 1.78571429
82 tree_300_s5:A tree_300:83 1.78571429
83 tree_300:83 tree_300:84 1.78571429
84 tree_300:84 tree_300:8 1.78571429
85 tree_300:9 tree_300:85 1.78571429
86 tree_300:85 tree_300:86 1.78571429
87 tree_300:86 tree_300:87 1.78571429
88 tree_300:87 tree_300:88 1.78571429
89 tree_300:88 tree_300:89 1.78571429
90 tree_300:89 tree_300:90 1.78571429
91 tree_300:90 tree_300:91 1.78571429
92 tree_300:91 tree_300:92 1.78571429
93 tree_300:92 tree_300:93 1.78571429
94 tree_300:93 tree_300:94 1.78571429
95 tree_300:94 tree_300:95 1.78571429
96 tree_300:95 tree_300:96 1.78571429
97 tree_300:96 tree_300:97 1.78571429
98 tree_300:97 tree_300:98 1.78571429
99 tree_300:98 tree_300:99 1.78571429
100 tree_300:99 tree_300:100 1.78571429
101 tree_300:100 tree_300:101 1.78571429
102 tree_300:101 tree_300:102 1.78571429
103 tree_300:102 tree_300:103 1.78571429
104 tree_300:103 tree_300:104 1.78571429
105 tree_300:104 tree_300:105 1.78571429
106 tree_300:105 tree_300:106 1.78571429
107 tree_300:106 tree_300:107 1.78571429
108 tree_300:107 tree_300:108 1.78571429
109 tree_300:108 tree_300:109 1.78571429
110 tree_300:109 tree_300:110 1.78571429
111 tree_300:110 tree_300:111 1.78571429
112 tree_300:111 tree_300:10 1.78571429
113 tree_300_drv:X tree_300:112 1.78571429
114 tree_300:112 tree_300:113 1.78571429
115 tree_300:113 tree_300:114 1.78571429
116 tree_300:114 tree_300:115 1.78571429
117 tree_300:115 tree_300:116 1.78571429
118 tree_300:116 tree_300:117 1.78571429
119 tree_300:117 tree_300:118 1.78571429
120 tree_300:118 tree_300:119 1.78571429
121 tree_300:119 tree_300:120 1.78571429
122 tree_300:120 tree_300:121 1.78571429
123 tree_300:121 tree_300:122 1.78571429
124 tree_300:122 tree_300:123 1.78571429
125 tree_300:123 tree_300:124 1.78571429
126 tree_300:124 tree_300:125 1.78571429
127 tree_300:125 tree_300:126 1.78571429
128 tree_300:126 tree_300:127 1.78571429
129 tree_300:127 tree_300:128 1.78571429
130 tree_300:128 tree_300:129 1.78571429
131 tree_300:129 tree_300:130 1.78571429
132 tree_300:130 tree_300:131 1.78571429
133 tree_300:131 tree_300:132 1.78571429
134 tree_300:132 tree_300:133 1.78571429
135 tree_300:133 tree_300:134 1.78571429
136 tree_300:134 tree_300:135 1.78571429
137 tree_300:135 tree_300:136 1.78571429
138 tree_300:136 tree_300:137 1.78571429
139 tree_300:137 tree_300:138 1.78571429
140 tree_300:138 tree_300:139 1.78571429
141 tree_300:139 tree_300:140 1.78571429
142 tree_300:140 tree_300:141 1.78571429
143 tree_300:141 tree_300:142 1.78571429
144 tree_300:142 tree_300:143 1.78571429
145 tree_300:143 tree_300:144 1.78571429
146 tree_300:144 tree_300:145 1.78571429
147 tree_300:145 tree_300:146 1.78571429
148 tree_300:146 tree_300:147 1.78571429
149 tree_300:147 tree_300:148 1.78571429
150 tree_300:148 tree_300:149 1.78571429
151 tree_300:149 tree_300:150 1.78571429
152 tree_300:150 tree_300:151 1.78571429
153 tree_300:151 tree_300:152 1.78571429
154 tree_300:152 tree_300:153 1.78571429
155 tree_300:153 tree_300:154 1.78571429
156 tree_300:154 tree_300:155 1.78571429
157 tree_300:155 tree_300:156 1.78571429
158 tree_300:156 tree_300:157 1.78571429
159 tree_300:157 tree_300:158 1.78571429
160 tree_300:158 tree_300:159 1.78571429
161 tree_300:159 tree_300:160 1.78571429
162 tree_300:160 tree_300:161 1.78571429
163 tree_300:161 tree_300:11 1.78571429
164 tree_300:12 tree_300:162 1.78571429
165 tree_300:162 tree_300:163 1.78571429
166 tree_300:163 tree_300:164 1.78571429
167 tree_300:164 tree_300:165 1.78571429
168 tree_300:165 tree_300:13 1.78571429
169 tree_300:1 tree_300:166 1.78571429
170 tree_300:166 tree_300:167 1.78571429
171 tree_300:167 tree_300:168 1.78571429
172 tree_300:168 tree_300:169 1.78571429
173 tree_300:169 tree_300:170 1.78571429
174 tree_300:170 tree_300:171 1.78571429
175 tree_300:171 tree_300:172 1.78571429
176 tree_300:172 tree_300:173 1.78571429
177 tree_300:173 tree_300:174 1.78571429
178 tree_300:174 tree_300:175 1.78571429
179 tree_300:175 tree_300:176 1.78571429
180 tree_300:176 tree_300:177 1.78571429
181 tree_300:177 tree_300:178 1.78571429
182 tree_300:178 tree_300:179 1.78571429
183 tree_300:179 tree_300:180 1.78571429
184 tree_300:180 tree_300:181 1.78571429
185 tree_300:181 tree_300:182 1.78571429
186 tree_300:182 tree_300:183 1.78571429
187 tree_300:183 tree_300:184 1.78571429
188 tree_300:184 tree_300:185 1.78571429
189 tree_300:185 tree_300:186 1.78571429
190 tree_300:186 tree_300:187 1.78571429
191 tree_300:187 tree_300:188 1.78571429
192 tree_300:188 tree_300:189 1.78571429
193 tree_300:189 tree_300:190 1.78571429
194 tree_300:190 tree_300:191 1.78571429
195 tree_300:191 tree_300:192 1.78571429
196 tree_300:192 tree_300:193 1.78571429
197 tree_300:193 tree_300:194 1.78571429
198 tree_300:194 tree_300:195 1.78571429
199 tree_300:195 tree_300:196 1.78571429
200 tree_300:196 tree_300:197 1.78571429
201 tree_300:197 tree_300:198 1.78571429
202 tree_300:198 tree_300:199 1.78571429
203 tree_300:199 tree_300:200 1.78571429
204 tree_300:200 tree_300:201 1.78571429
205 tree_300:201 tree_300:202 1.78571429
206 tree_300:202 tree_300:203 1.78571429
207 tree_300:203 tree_300:204 1.78571429
208 tree_300:204 tree_300:205 1.78571429
209 tree_300:205 tree_300:206 1.78571429
210 tree_300:206 tree_300:207 1.78571429
211 tree_300:207 tree_300:208 1.78571429
212 tree_300:208 tree_300:209 1.78571429
213 tree_300:209 tree_300:210 1.78571429
214 tree_300:210 tree_300:211 1.78571429
215 tree_300:211 tree_300:212 1.78571429
216 tree_300:212 tree_300:213 1.78571429
217 tree_300:213 tree_300:214 1.78571429
218 tree_300:214 tree_300:215 1.78571429
219 tree_300:215 tree_300:216 1.78571429
220 tree_300:216 tree_300:217 1.78571429
221 tree_300:217 tree_300:218 1.78571429
222 tree_300:218 tree_300:219 1.78571429
223 tree_300:219 tree_300:16 1.78571429
224 tree_300:16 tree_300:220 1.78571429
225 tree_300:220 tree_300:221 1.78571429
226 tree_300:221 tree_300:222 1.78571429
227 tree_300:222 tree_300:223 1.78571429
228 tree_300:223 tree_300:224 1.78571429
229 tree_300:224 tree_300:225 1.78571429
230 tree_300:225 tree_300:226 1.78571429
231 tree_300:226 tree_300:227 1.78571429
232 tree_300:227 tree_300:228 1.78571429
233 tree_300:228 tree_300:229 1.78571429
234 tree_300:229 tree_300:14 1.78571429
235 tree_300:15 tree_300:230 1.78571429
236 tree_300:230 tree_300:231 1.78571429
237 tree_300:231 tree_300:232 1.78571429
238 tree_300:232 tree_300:233 1.78571429
239 tree_300:233 tree_300:234 1.78571429
240 tree_300:234 tree_300:235 1.78571429
241 tree_300:235 tree_300:236 1.78571429
242 tree_300:236 tree_300:237 1.78571429
243 tree_300:237 tree_300:238 1.78571429
244 tree_300:238 tree_300:239 1.78571429
245 tree_300:239 tree_300:240 1.78571429
246 tree_300:240 tree_300:241 1.78571429
247 tree_300:241 tree_300:242 1.78571429
248 tree_300:242 tree_300:243 1.78571429
249 tree_300:243 tree_300:244 1.78571429
250 tree_300:244 tree_300:245 1.78571429
251 tree_300:245 tree_300:246 1.78571429
252 tree_300:246 tree_300:247 1.78571429
253 tree_300:247 tree_300:248 1.78571429
254 tree_300:248 tree_300:249 1.78571429
255 tree_300:249 tree_300:250 1.78571429
256 tree_300:250 tree_300:251 1.78571429
257 tree_300:251 tree_300:252 1.78571429
258 tree_300:252 tree_300:253 1.78571429
259 tree_300:253 tree_300:254 1.78571429
260 tree_300:254 tree_300:255 1.78571429
261 tree_300:255 tree_300:256 1.78571429
262 tree_300:256 tree_300:257 1.78571429
263 tree_300:257 tree_300:258 1.78571429
264 tree_300:258 tree_300:259 1.78571429
265 tree_300:259 tree_300:260 1.78571429
266 tree_300:260 tree_300:261 1.78571429
267 tree_300:261 tree_300:262 1.78571429
268 tree_300:262 tree_300:263 1.78571429
269 tree_300:263 tree_300:264 1.78571429
270 tree_300:264 tree_300:265 1.78571429
271 tree_300:265 tree_300:266 1.78571429
272 tree_300:266 tree_300:267 1.78571429
273 tree_300:267 tree_300:268 1.78571429
274 tree_300:268 tree_300:269 1.78571429
275 tree_300:269 tree_300:270 1.78571429
276 tree_300:270 tree_300:271 1.78571429
277 tree_300:271 tree_300:272 1.78571429
278 tree_300:272 tree_300:273 1.78571429
279 tree_300:273 tree_300:274 1.78571429
280 tree_300:274 tree_300:275 1.78571429
281 tree_300:275 tree_300:276 1.78571429
282 tree_300:276 tree_300:277 1.78571429
283 tree_300:277 tree_300:278 1.78571429
284 tree_300:278 tree_300:279 1.78571429
285 tree_300:279 tree_300:280 1.78571429
286 tree_300:280 tree_300:281 1.78571429
287 tree_300:281 tree_300:282 1.78571429
288 tree_300:282 tree_300:283 1.78571429
289 tree_300:283 tree_300:284 1.78571429
290 tree_300:284 tree_300:285 1.78571429
291 tree_300:285 tree_300:286 1.78571429
292 tree_300:286 tree_300:287 1.78571429
293 tree_300:287 tree_300:288 1.78571429
294 tree_300:288 tree_300:289 1.78571429
295 tree_300:289 tree_300:290 1.78571429
296 tree_300:290 tree_300:291 1.78571429
297 tree_300:291 tree_300:292 1.78571429
298 tree_300:292 tree_300:293 1.78571429
299 tree_300:293 tree_300:294 1.78571429
300 tree_300:294 tree_300:295 1.78571429
301 tree_300:295 tree_300:296 1.78571429
302 tree_300:296 tree_300:297 1.78571429
303 tree_300:297 tree_300:298 1.78571429
304 tree_300:298 tree_300:299 1.78571429
305 tree_300:299 tree_300_s6:A 1.78571429
*END
