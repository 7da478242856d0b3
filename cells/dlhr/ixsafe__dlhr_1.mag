magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 2522 582
<< pwell >>
rect 0 0 2484 203
<< ndiff >>
rect 27 47 109 69
rect 139 47 189 69
rect 189 47 205 131
rect 235 47 305 69
rect 305 47 317 103
rect 371 47 417 69
rect 417 47 433 103
rect 463 47 513 69
rect 513 47 529 103
rect 559 47 625 131
rect 655 47 721 131
rect 751 47 821 69
rect 821 47 857 103
rect 887 47 957 69
rect 957 47 973 103
rect 1003 47 1089 69
rect 1119 47 1205 69
rect 1235 47 1305 69
rect 1305 47 1341 103
rect 1371 47 1441 69
rect 1441 47 1457 103
rect 1487 47 1537 69
rect 1537 47 1549 103
rect 1603 47 1649 69
rect 1649 47 1665 103
rect 1695 47 1745 69
rect 1745 47 1761 103
rect 1791 47 1861 69
rect 1861 47 1897 103
rect 1927 47 2033 69
rect 2063 47 2149 69
rect 2179 47 2249 69
rect 2249 47 2285 103
rect 2315 47 2385 69
rect 2385 47 2397 103
rect 27 69 39 103
rect 73 69 109 177
rect 139 69 155 103
rect 235 69 271 103
rect 371 69 383 103
rect 463 69 479 103
rect 751 69 787 103
rect 887 69 923 103
rect 1003 69 1019 103
rect 1053 69 1089 119
rect 1119 69 1155 103
rect 1189 69 1205 119
rect 1235 69 1271 103
rect 1371 69 1407 103
rect 1487 69 1503 103
rect 1603 69 1615 103
rect 1695 69 1711 103
rect 1791 69 1827 103
rect 1927 69 1963 103
rect 1997 69 2033 119
rect 2063 69 2099 103
rect 2133 69 2149 119
rect 2179 69 2215 103
rect 2315 69 2351 103
rect 27 103 73 177
rect 139 103 189 177
rect 235 103 317 131
rect 371 103 433 131
rect 463 103 529 131
rect 751 103 857 131
rect 887 103 973 131
rect 1003 103 1053 131
rect 1119 103 1189 119
rect 1235 103 1341 119
rect 1371 103 1457 131
rect 1487 103 1549 131
rect 1603 103 1665 131
rect 1695 103 1761 131
rect 1791 103 1897 131
rect 1927 103 1997 131
rect 2063 103 2133 119
rect 2179 103 2285 119
rect 2315 103 2397 131
rect 1271 119 1341 131
rect 2215 119 2285 131
<< pdiff >>
rect 27 297 73 438
rect 73 297 109 472
rect 139 297 189 438
rect 189 369 205 472
rect 235 369 317 438
rect 371 369 433 438
rect 463 369 513 438
rect 1407 369 1457 413
rect 1487 369 1549 438
rect 1711 369 1745 413
rect 1745 369 1761 472
rect 1791 369 1861 438
rect 513 413 529 497
rect 559 413 625 497
rect 655 413 721 497
rect 751 413 857 438
rect 887 413 973 438
rect 1003 413 1089 438
rect 1119 413 1205 438
rect 1235 413 1341 438
rect 1371 413 1457 438
rect 1603 413 1665 438
rect 1695 413 1745 438
rect 1861 413 1897 472
rect 1927 413 2033 438
rect 2063 413 2149 438
rect 2179 413 2285 438
rect 2315 413 2397 438
rect 27 438 39 472
rect 139 438 155 472
rect 235 438 271 472
rect 305 438 317 497
rect 371 438 383 472
rect 417 438 433 497
rect 463 438 479 472
rect 751 438 787 472
rect 821 438 857 497
rect 887 438 923 472
rect 957 438 973 497
rect 1003 438 1019 472
rect 1053 438 1089 497
rect 1119 438 1155 472
rect 1189 438 1205 497
rect 1235 438 1271 472
rect 1305 438 1341 497
rect 1371 438 1407 472
rect 1441 438 1457 497
rect 1487 438 1503 472
rect 1537 438 1549 497
rect 1603 438 1615 472
rect 1649 438 1665 497
rect 1695 438 1711 472
rect 1791 438 1827 472
rect 1927 438 1963 472
rect 1997 438 2033 497
rect 2063 438 2099 472
rect 2133 438 2149 497
rect 2179 438 2215 472
rect 2249 438 2285 497
rect 2315 438 2351 472
rect 2385 438 2397 497
rect 27 472 109 497
rect 139 472 205 497
rect 235 472 305 497
rect 371 472 417 497
rect 463 472 513 497
rect 751 472 821 497
rect 887 472 957 497
rect 1003 472 1053 497
rect 1119 472 1189 497
rect 1235 472 1305 497
rect 1371 472 1441 497
rect 1487 472 1537 497
rect 1603 472 1649 497
rect 1695 472 1761 497
rect 1791 472 1897 497
rect 1927 472 1997 497
rect 2063 472 2133 497
rect 2179 472 2249 497
rect 2315 472 2385 497
<< scnmos >>
rect 109 47 139 177
rect 205 47 235 131
rect 433 47 463 131
rect 529 47 559 131
rect 625 47 655 131
rect 721 47 751 131
rect 857 47 887 131
rect 973 47 1003 131
rect 1089 47 1119 119
rect 1205 47 1235 119
rect 1341 47 1371 131
rect 1457 47 1487 131
rect 1665 47 1695 131
rect 1761 47 1791 131
rect 1897 47 1927 131
rect 2033 47 2063 119
rect 2149 47 2179 119
rect 2285 47 2315 131
<< scpmoshvt >>
rect 109 297 139 497
rect 205 369 235 497
rect 433 369 463 497
rect 1457 369 1487 497
rect 1761 369 1791 497
rect 529 413 559 497
rect 625 413 655 497
rect 721 413 751 497
rect 857 413 887 497
rect 973 413 1003 497
rect 1089 413 1119 497
rect 1205 413 1235 497
rect 1341 413 1371 497
rect 1665 413 1695 497
rect 1897 413 1927 497
rect 2033 413 2063 497
rect 2149 413 2179 497
rect 2285 413 2315 497
<< poly >>
rect 109 21 139 47
rect 205 21 235 47
rect 433 21 463 47
rect 529 21 559 47
rect 625 21 655 47
rect 721 21 751 47
rect 857 21 887 47
rect 973 21 1003 47
rect 1089 21 1119 47
rect 1205 21 1235 47
rect 1341 21 1371 47
rect 1457 21 1487 47
rect 1665 21 1695 47
rect 1761 21 1791 47
rect 1897 21 1927 47
rect 2033 21 2063 47
rect 2149 21 2179 47
rect 2285 21 2315 47
rect 1089 119 1119 147
rect 1205 119 1235 245
rect 2033 119 2063 147
rect 2149 119 2179 245
rect 205 131 235 200
rect 433 131 463 173
rect 529 131 559 203
rect 625 131 655 227
rect 721 131 751 227
rect 857 131 887 155
rect 973 131 1003 203
rect 1341 131 1371 155
rect 1457 131 1487 245
rect 1665 131 1695 413
rect 1761 131 1791 227
rect 1897 131 1927 155
rect 2285 131 2315 155
rect 1071 147 1137 157
rect 2015 147 2081 157
rect 289 155 333 171
rect 333 155 343 173
rect 845 155 889 171
rect 889 155 899 173
rect 1329 155 1383 171
rect 1885 155 1939 171
rect 2273 155 2327 171
rect 1071 157 1087 191
rect 1121 157 1137 191
rect 2015 157 2031 191
rect 2065 157 2081 191
rect 289 171 299 205
rect 845 171 855 205
rect 1329 171 1339 205
rect 1373 171 1383 221
rect 1885 171 1895 205
rect 1929 171 1939 221
rect 2273 171 2283 205
rect 2317 171 2327 221
rect 333 173 529 203
rect 889 173 899 221
rect 899 173 973 203
rect 109 177 139 199
rect 1071 191 1137 201
rect 2015 191 2081 201
rect 97 199 151 215
rect 193 200 237 216
rect 237 200 247 250
rect 333 203 343 221
rect 433 203 463 369
rect 289 205 333 221
rect 845 205 889 221
rect 1329 205 1373 221
rect 1885 205 1929 221
rect 2273 205 2317 221
rect 97 215 107 249
rect 141 215 151 249
rect 193 216 203 250
rect 613 227 657 243
rect 657 227 667 277
rect 709 227 753 243
rect 753 227 763 277
rect 1537 227 1581 243
rect 1581 227 1591 245
rect 1749 227 1803 243
rect 613 243 623 277
rect 709 243 719 277
rect 1537 243 1547 277
rect 1749 243 1759 277
rect 1793 243 1803 293
rect 1089 245 1119 322
rect 1119 245 1235 275
rect 1457 245 1537 275
rect 1581 245 1665 275
rect 2033 245 2063 322
rect 2063 245 2179 275
rect 517 247 571 263
rect 97 249 151 265
rect 193 250 247 266
rect 517 263 527 297
rect 561 263 571 313
rect 109 265 139 297
rect 205 266 235 369
rect 845 267 889 283
rect 889 267 899 315
rect 1329 267 1383 283
rect 1885 267 1939 283
rect 2273 267 2327 283
rect 1457 275 1487 369
rect 1581 275 1591 293
rect 613 277 667 293
rect 709 277 763 293
rect 1537 277 1581 293
rect 1749 277 1793 293
rect 845 283 855 317
rect 1329 283 1339 317
rect 1373 283 1383 333
rect 1885 283 1895 317
rect 1929 283 1939 333
rect 2273 283 2283 317
rect 2317 283 2327 333
rect 899 285 973 315
rect 973 285 1003 413
rect 625 293 655 413
rect 721 293 751 413
rect 1761 293 1791 369
rect 517 297 561 313
rect 529 313 559 413
rect 889 315 899 333
rect 845 317 889 333
rect 1329 317 1373 333
rect 1885 317 1929 333
rect 2273 317 2317 333
rect 1071 322 1137 332
rect 1187 322 1253 332
rect 2015 322 2081 332
rect 2131 322 2197 332
rect 1071 332 1087 366
rect 1121 332 1137 366
rect 1187 332 1203 366
rect 1237 332 1253 366
rect 2015 332 2031 366
rect 2065 332 2081 366
rect 2131 332 2147 366
rect 2181 332 2197 366
rect 857 333 887 413
rect 1341 333 1371 413
rect 1897 333 1927 413
rect 2285 333 2315 413
rect 1071 366 1137 376
rect 1187 366 1253 376
rect 2015 366 2081 376
rect 2131 366 2197 376
rect 1089 376 1119 413
rect 1205 376 1235 413
rect 2033 376 2063 413
rect 2149 376 2179 413
rect 109 497 139 523
rect 205 497 235 523
rect 433 497 463 523
rect 529 497 559 523
rect 625 497 655 523
rect 721 497 751 523
rect 857 497 887 523
rect 973 497 1003 523
rect 1089 497 1119 523
rect 1205 497 1235 523
rect 1341 497 1371 523
rect 1457 497 1487 523
rect 1665 497 1695 523
rect 1761 497 1791 523
rect 1897 497 1927 523
rect 2033 497 2063 523
rect 2149 497 2179 523
rect 2285 497 2315 523
<< ndiffc >>
rect 39 69 73 103
rect 155 69 189 103
rect 271 69 305 103
rect 383 69 417 103
rect 479 69 513 103
rect 787 69 821 103
rect 923 69 957 103
rect 1019 69 1053 103
rect 1155 69 1189 103
rect 1271 69 1305 103
rect 1407 69 1441 103
rect 1503 69 1537 103
rect 1615 69 1649 103
rect 1711 69 1745 103
rect 1827 69 1861 103
rect 1963 69 1997 103
rect 2099 69 2133 103
rect 2215 69 2249 103
rect 2351 69 2385 103
<< pdiffc >>
rect 39 438 73 472
rect 155 438 189 472
rect 271 438 305 472
rect 383 438 417 472
rect 479 438 513 472
rect 787 438 821 472
rect 923 438 957 472
rect 1019 438 1053 472
rect 1155 438 1189 472
rect 1271 438 1305 472
rect 1407 438 1441 472
rect 1503 438 1537 472
rect 1615 438 1649 472
rect 1711 438 1745 472
rect 1827 438 1861 472
rect 1963 438 1997 472
rect 2099 438 2133 472
rect 2215 438 2249 472
rect 2351 438 2385 472
<< polycont >>
rect 1087 157 1121 191
rect 2031 157 2065 191
rect 299 171 333 205
rect 855 171 889 205
rect 1339 171 1373 205
rect 1895 171 1929 205
rect 2283 171 2317 205
rect 107 215 141 249
rect 203 216 237 250
rect 623 243 657 277
rect 719 243 753 277
rect 1547 243 1581 277
rect 1759 243 1793 277
rect 527 263 561 297
rect 855 283 889 317
rect 1339 283 1373 317
rect 1895 283 1929 317
rect 2283 283 2317 317
rect 1087 332 1121 366
rect 1203 332 1237 366
rect 2031 332 2065 366
rect 2147 332 2181 366
<< locali >>
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2484 17
rect 155 17 189 69
rect 479 17 513 69
rect 1155 17 1189 69
rect 1503 17 1537 69
rect 1711 17 1745 69
rect 2099 17 2133 69
rect 39 53 73 69
rect 271 53 305 69
rect 383 53 417 69
rect 787 53 821 69
rect 923 53 957 69
rect 1019 53 1053 69
rect 1271 53 1305 69
rect 1407 53 1441 69
rect 1615 53 1649 69
rect 1827 53 1861 69
rect 1963 53 1997 69
rect 2215 53 2249 69
rect 2351 53 2385 69
rect 39 103 73 438
rect 155 103 189 119
rect 271 103 305 155
rect 479 103 513 119
rect 787 103 821 243
rect 923 103 957 243
rect 1019 103 1053 243
rect 1155 103 1189 119
rect 1271 103 1305 332
rect 1407 103 1441 243
rect 1503 103 1537 119
rect 1615 103 1649 438
rect 1711 103 1745 119
rect 1827 103 1861 243
rect 1963 103 1997 243
rect 2099 103 2133 119
rect 2215 103 2249 243
rect 2351 103 2385 243
rect 383 119 417 438
rect 855 119 889 171
rect 1339 119 1373 171
rect 1895 119 1929 171
rect 2283 119 2317 171
rect 1087 141 1121 157
rect 2031 141 2065 157
rect 271 155 333 171
rect 1121 157 1189 191
rect 2065 157 2133 191
rect 271 171 299 205
rect 719 191 753 243
rect 1087 191 1121 207
rect 1155 191 1189 316
rect 2031 191 2065 207
rect 2099 191 2133 316
rect 107 199 141 215
rect 203 200 237 216
rect 271 205 333 221
rect 855 205 889 221
rect 1339 205 1373 221
rect 1895 205 1929 221
rect 2283 205 2317 221
rect 271 221 305 413
rect 623 227 657 243
rect 1547 227 1581 243
rect 1759 227 1793 243
rect 1649 243 1759 277
rect 527 247 561 263
rect 203 250 237 266
rect 417 263 527 297
rect 561 263 577 297
rect 855 267 889 283
rect 1339 267 1373 283
rect 1895 267 1929 283
rect 2283 267 2317 283
rect 623 277 657 332
rect 719 277 753 293
rect 787 277 821 438
rect 923 277 957 438
rect 1019 277 1053 438
rect 1407 277 1441 438
rect 1547 277 1581 293
rect 1759 277 1793 293
rect 1827 277 1861 438
rect 1963 277 1997 438
rect 2215 277 2249 438
rect 2351 277 2385 438
rect 527 297 561 313
rect 1087 316 1121 332
rect 1155 316 1237 332
rect 2031 316 2065 332
rect 2099 316 2181 332
rect 855 317 889 413
rect 1339 317 1373 413
rect 1895 317 1929 413
rect 2283 317 2317 413
rect 1155 332 1203 366
rect 2099 332 2147 366
rect 1087 366 1121 382
rect 1155 366 1237 382
rect 1271 366 1305 438
rect 2031 366 2065 382
rect 2099 366 2181 382
rect 155 422 189 438
rect 479 422 513 438
rect 1155 422 1189 438
rect 1503 422 1537 438
rect 1711 422 1745 438
rect 2099 422 2133 438
rect 39 472 73 488
rect 155 472 189 527
rect 271 472 305 488
rect 383 472 417 488
rect 479 472 513 527
rect 787 472 821 488
rect 923 472 957 488
rect 1019 472 1053 488
rect 1155 472 1189 527
rect 1271 472 1305 488
rect 1407 472 1441 488
rect 1503 472 1537 527
rect 1615 472 1649 488
rect 1711 472 1745 527
rect 1827 472 1861 488
rect 1963 472 1997 488
rect 2099 472 2133 527
rect 2215 472 2249 488
rect 2351 472 2385 488
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2484 561
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 383 85 417 119
rect 855 85 889 119
rect 1339 85 1373 119
rect 1895 85 1929 119
rect 2283 85 2317 119
rect 719 157 753 191
rect 1087 157 1121 191
rect 2031 157 2065 191
rect 107 243 141 277
rect 787 243 821 277
rect 923 243 957 277
rect 1019 243 1053 277
rect 1407 243 1441 277
rect 1827 243 1861 277
rect 1963 243 1997 277
rect 2215 243 2249 277
rect 2351 243 2385 277
rect 623 332 657 366
rect 1087 332 1121 366
rect 1271 332 1305 366
rect 2031 332 2065 366
rect 271 413 305 447
rect 855 413 889 447
rect 1339 413 1373 447
rect 1895 413 1929 447
rect 2283 413 2317 447
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
<< metal1 >>
rect 0 -48 2484 -17
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2484 48
rect 0 17 2455 48
rect 371 79 417 85
rect 417 79 429 88
rect 843 79 889 85
rect 889 79 901 88
rect 1327 79 1373 85
rect 1373 79 1385 88
rect 1883 79 1929 85
rect 1929 79 1941 88
rect 2271 79 2329 85
rect 371 85 383 119
rect 843 85 855 119
rect 1327 85 1339 119
rect 1883 85 1895 119
rect 2271 85 2283 119
rect 2317 85 2329 119
rect 417 88 843 116
rect 889 88 1327 116
rect 1373 88 1883 116
rect 1929 88 2271 116
rect 417 116 429 125
rect 889 116 901 125
rect 1373 116 1385 125
rect 1929 116 1941 125
rect 371 119 417 125
rect 843 119 889 125
rect 1327 119 1373 125
rect 1883 119 1929 125
rect 2271 119 2329 125
rect 704 148 710 200
rect 762 148 768 200
rect 1072 148 1078 200
rect 1130 148 1136 200
rect 2166 148 2172 200
rect 2224 148 2230 200
rect 2019 151 2077 157
rect 2019 157 2031 191
rect 2065 157 2077 191
rect 1206 160 2019 188
rect 1206 188 1234 274
rect 2019 191 2077 197
rect 2184 200 2212 237
rect 92 234 98 286
rect 150 234 156 286
rect 772 234 778 286
rect 830 234 836 286
rect 908 234 914 286
rect 966 234 972 286
rect 1392 234 1398 286
rect 1450 234 1456 286
rect 1812 234 1818 286
rect 1870 234 1876 286
rect 2336 234 2342 286
rect 2394 234 2400 286
rect 1007 237 1053 243
rect 1053 237 1065 246
rect 1951 237 2009 243
rect 2184 237 2249 243
rect 2249 237 2261 277
rect 1007 243 1019 277
rect 1951 243 1963 277
rect 1997 243 2009 274
rect 2184 243 2203 274
rect 2203 243 2215 277
rect 1053 246 1065 277
rect 1065 246 1206 274
rect 2009 246 2126 274
rect 2126 246 2154 323
rect 1997 274 2009 283
rect 1007 277 1065 283
rect 1951 277 1997 283
rect 2203 277 2261 283
rect 608 323 614 375
rect 666 323 672 375
rect 1072 323 1078 375
rect 1130 323 1136 375
rect 1256 323 1262 375
rect 1314 323 1320 375
rect 2016 323 2022 375
rect 2074 323 2080 375
rect 2108 323 2114 375
rect 2166 323 2172 375
rect 259 407 305 413
rect 305 407 317 416
rect 843 407 889 413
rect 889 407 901 416
rect 1327 407 1373 413
rect 1373 407 1385 416
rect 1883 407 1929 413
rect 1929 407 1941 416
rect 2271 407 2329 413
rect 259 413 271 447
rect 843 413 855 447
rect 1327 413 1339 447
rect 1883 413 1895 447
rect 2271 413 2283 447
rect 2317 413 2329 447
rect 305 416 843 444
rect 889 416 1327 444
rect 1373 416 1883 444
rect 1929 416 2271 444
rect 305 444 317 453
rect 889 444 901 453
rect 1373 444 1385 453
rect 1929 444 1941 453
rect 259 447 305 453
rect 843 447 889 453
rect 1327 447 1373 453
rect 1883 447 1929 453
rect 2271 447 2329 453
rect 0 496 2484 527
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2484 592
rect 0 561 2455 592
<< via1 >>
rect 710 148 762 200
rect 1078 148 1130 200
rect 2172 148 2224 200
rect 98 234 150 286
rect 778 234 830 286
rect 914 234 966 286
rect 1398 234 1450 286
rect 1818 234 1870 286
rect 2342 234 2394 286
rect 614 323 666 375
rect 1078 323 1130 375
rect 1262 323 1314 375
rect 2022 323 2074 375
rect 2114 323 2166 375
<< metal2 >>
rect 704 148 710 200
rect 762 148 768 160
rect 1072 148 1078 200
rect 1130 148 1136 160
rect 2166 148 2172 200
rect 2224 148 2230 200
rect 762 160 1072 188
rect 1130 160 2166 188
rect 762 188 768 200
rect 1130 188 1136 200
rect 92 234 98 286
rect 150 234 156 246
rect 772 234 778 286
rect 830 234 836 286
rect 908 234 914 286
rect 966 234 972 246
rect 1392 234 1398 286
rect 1450 234 1456 286
rect 1812 234 1818 286
rect 1870 234 1876 246
rect 2336 234 2342 286
rect 2394 234 2400 286
rect 150 246 772 274
rect 966 246 1392 274
rect 1870 246 2336 274
rect 150 274 156 286
rect 966 274 972 286
rect 1870 274 1876 286
rect 608 323 614 375
rect 666 323 672 335
rect 1072 323 1078 375
rect 1130 323 1136 363
rect 1256 323 1262 375
rect 1314 323 1320 335
rect 2016 323 2022 375
rect 2074 323 2080 375
rect 2108 323 2114 375
rect 2166 323 2172 375
rect 666 335 1072 363
rect 1136 335 1182 363
rect 1182 335 1210 416
rect 1314 335 2016 363
rect 666 363 672 375
rect 1130 363 1136 375
rect 1314 363 1320 375
rect 2126 375 2154 444
rect 1182 416 2126 444
<< labels >>
flabel locali s 1547 243 1581 277 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 203 216 237 250 0 FreeSans 200 0 0 0 GATE
port 2 nsew clock input
flabel metal1 s 0 -48 2484 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 60 63 94 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 450 63 484 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 2484 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 39 243 73 277 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
rlabel locali s 1019 295 1053 329 0 x1
rlabel locali s 1271 295 1305 329 0 x3
rlabel locali s 1963 295 1997 329 0 x4
rlabel locali s 2215 295 2249 329 0 x2
rlabel locali s 787 295 821 329 0 c
rlabel locali s 923 295 957 329 0 dn
rlabel locali s 1827 295 1861 329 0 dp
rlabel locali s 271 295 305 329 0 gn
rlabel locali s 383 295 417 329 0 gp
<< properties >>
string GENERATOR cells/dlhr/draw.py (placement by coordinate; metal by its track search)
string FIXED_BBOX 0 0 2484 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 2484 203
string MASKHINTS_PSDM 0 271 2484 582
string MASKHINTS_HVTP 0 250 2484 544
string MASKHINTS_NPC 0 137 2484 386
<< end >>
