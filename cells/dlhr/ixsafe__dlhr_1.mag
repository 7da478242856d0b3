magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 2430 582
<< pwell >>
rect 0 0 2392 203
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
rect 751 47 847 69
rect 877 47 947 69
rect 947 47 963 103
rect 993 47 1079 69
rect 1109 47 1195 69
rect 1225 47 1321 69
rect 1351 47 1421 69
rect 1421 47 1437 103
rect 1467 47 1517 69
rect 1517 47 1529 103
rect 1583 47 1629 69
rect 1629 47 1645 103
rect 1675 47 1725 69
rect 1725 47 1741 103
rect 1771 47 1867 69
rect 1897 47 2003 69
rect 2033 47 2119 69
rect 2149 47 2245 69
rect 2275 47 2345 69
rect 2345 47 2357 103
rect 27 69 39 103
rect 73 69 109 177
rect 139 69 155 103
rect 235 69 271 103
rect 371 69 383 103
rect 463 69 479 103
rect 751 69 777 103
rect 811 69 847 131
rect 877 69 913 103
rect 993 69 1009 103
rect 1043 69 1079 119
rect 1109 69 1145 103
rect 1179 69 1195 119
rect 1225 69 1251 103
rect 1285 69 1321 131
rect 1351 69 1387 103
rect 1467 69 1483 103
rect 1583 69 1595 103
rect 1675 69 1691 103
rect 1771 69 1797 103
rect 1831 69 1867 131
rect 1897 69 1933 103
rect 1967 69 2003 119
rect 2033 69 2069 103
rect 2103 69 2119 119
rect 2149 69 2175 103
rect 2209 69 2245 131
rect 2275 69 2311 103
rect 27 103 73 177
rect 139 103 189 177
rect 235 103 317 131
rect 371 103 433 131
rect 463 103 529 131
rect 751 103 811 131
rect 877 103 963 131
rect 993 103 1043 131
rect 1109 103 1179 119
rect 1225 103 1251 119
rect 1251 103 1285 131
rect 1351 103 1437 131
rect 1467 103 1529 131
rect 1583 103 1645 131
rect 1675 103 1741 131
rect 1771 103 1831 131
rect 1897 103 1967 131
rect 2033 103 2103 119
rect 2149 103 2175 119
rect 2175 103 2209 131
rect 2275 103 2357 131
<< pdiff >>
rect 27 297 73 438
rect 73 297 109 472
rect 139 297 189 438
rect 189 369 205 472
rect 235 369 317 438
rect 371 369 433 438
rect 463 369 513 438
rect 1387 369 1437 413
rect 1467 369 1529 438
rect 1691 369 1725 413
rect 1725 369 1741 472
rect 1771 369 1831 438
rect 513 413 529 497
rect 559 413 625 497
rect 655 413 721 497
rect 751 413 847 438
rect 877 413 963 438
rect 993 413 1079 438
rect 1109 413 1195 438
rect 1225 413 1321 438
rect 1351 413 1437 438
rect 1583 413 1645 438
rect 1675 413 1725 438
rect 1831 413 1867 472
rect 1897 413 2003 438
rect 2033 413 2119 438
rect 2149 413 2245 438
rect 2275 413 2357 438
rect 27 438 39 472
rect 139 438 155 472
rect 235 438 271 472
rect 305 438 317 497
rect 371 438 383 472
rect 417 438 433 497
rect 463 438 479 472
rect 751 438 777 472
rect 811 438 847 497
rect 877 438 913 472
rect 947 438 963 497
rect 993 438 1009 472
rect 1043 438 1079 497
rect 1109 438 1145 472
rect 1179 438 1195 497
rect 1225 438 1251 472
rect 1285 438 1321 497
rect 1351 438 1387 472
rect 1421 438 1437 497
rect 1467 438 1483 472
rect 1517 438 1529 497
rect 1583 438 1595 472
rect 1629 438 1645 497
rect 1675 438 1691 472
rect 1771 438 1797 472
rect 1897 438 1933 472
rect 1967 438 2003 497
rect 2033 438 2069 472
rect 2103 438 2119 497
rect 2149 438 2175 472
rect 2209 438 2245 497
rect 2275 438 2311 472
rect 2345 438 2357 497
rect 27 472 109 497
rect 139 472 205 497
rect 235 472 305 497
rect 371 472 417 497
rect 463 472 513 497
rect 751 472 811 497
rect 877 472 947 497
rect 993 472 1043 497
rect 1109 472 1179 497
rect 1225 472 1285 497
rect 1351 472 1421 497
rect 1467 472 1517 497
rect 1583 472 1629 497
rect 1675 472 1741 497
rect 1771 472 1867 497
rect 1897 472 1967 497
rect 2033 472 2103 497
rect 2149 472 2209 497
rect 2275 472 2345 497
<< scnmos >>
rect 109 47 139 177
rect 205 47 235 131
rect 433 47 463 131
rect 529 47 559 131
rect 625 47 655 131
rect 721 47 751 131
rect 847 47 877 131
rect 963 47 993 131
rect 1079 47 1109 119
rect 1195 47 1225 119
rect 1321 47 1351 131
rect 1437 47 1467 131
rect 1645 47 1675 131
rect 1741 47 1771 131
rect 1867 47 1897 131
rect 2003 47 2033 119
rect 2119 47 2149 119
rect 2245 47 2275 131
<< scpmoshvt >>
rect 109 297 139 497
rect 205 369 235 497
rect 433 369 463 497
rect 1437 369 1467 497
rect 1741 369 1771 497
rect 529 413 559 497
rect 625 413 655 497
rect 721 413 751 497
rect 847 413 877 497
rect 963 413 993 497
rect 1079 413 1109 497
rect 1195 413 1225 497
rect 1321 413 1351 497
rect 1645 413 1675 497
rect 1867 413 1897 497
rect 2003 413 2033 497
rect 2119 413 2149 497
rect 2245 413 2275 497
<< poly >>
rect 109 21 139 47
rect 205 21 235 47
rect 433 21 463 47
rect 529 21 559 47
rect 625 21 655 47
rect 721 21 751 47
rect 847 21 877 47
rect 963 21 993 47
rect 1079 21 1109 47
rect 1195 21 1225 47
rect 1321 21 1351 47
rect 1437 21 1467 47
rect 1645 21 1675 47
rect 1741 21 1771 47
rect 1867 21 1897 47
rect 2003 21 2033 47
rect 2119 21 2149 47
rect 2245 21 2275 47
rect 1079 119 1109 147
rect 1195 119 1225 244
rect 2003 119 2033 147
rect 2119 119 2149 244
rect 205 131 235 200
rect 433 131 463 173
rect 529 131 559 203
rect 625 131 655 227
rect 721 131 751 227
rect 847 131 877 155
rect 963 131 993 203
rect 1321 131 1351 155
rect 1437 131 1467 245
rect 1645 131 1675 413
rect 1741 131 1771 227
rect 1867 131 1897 155
rect 2245 131 2275 155
rect 1061 147 1127 157
rect 1985 147 2051 157
rect 289 155 333 171
rect 333 155 343 173
rect 835 155 879 171
rect 879 155 889 173
rect 1309 155 1363 171
rect 1855 155 1909 171
rect 2233 155 2287 171
rect 1061 157 1077 191
rect 1111 157 1127 191
rect 1985 157 2001 191
rect 2035 157 2051 191
rect 289 171 299 205
rect 835 171 845 205
rect 1309 171 1319 205
rect 1353 171 1363 221
rect 1855 171 1865 205
rect 1899 171 1909 221
rect 2233 171 2243 205
rect 2277 171 2287 221
rect 333 173 529 203
rect 879 173 889 221
rect 889 173 963 203
rect 109 177 139 199
rect 1061 191 1127 201
rect 1985 191 2051 201
rect 97 199 151 215
rect 193 200 237 216
rect 237 200 247 250
rect 333 203 343 221
rect 433 203 463 369
rect 289 205 333 221
rect 835 205 879 221
rect 1309 205 1353 221
rect 1855 205 1899 221
rect 2233 205 2277 221
rect 97 215 107 249
rect 141 215 151 249
rect 193 216 203 250
rect 603 227 657 243
rect 699 227 753 243
rect 1517 227 1561 243
rect 1561 227 1571 245
rect 1719 227 1773 243
rect 603 243 613 277
rect 647 243 657 293
rect 699 243 709 277
rect 743 243 753 293
rect 1517 243 1527 277
rect 1719 243 1729 277
rect 1763 243 1773 293
rect 1079 244 1109 322
rect 1109 244 1225 274
rect 2003 244 2033 322
rect 2033 244 2149 274
rect 1437 245 1517 275
rect 1561 245 1645 275
rect 507 247 561 263
rect 97 249 151 265
rect 193 250 247 266
rect 507 263 517 297
rect 551 263 561 313
rect 109 265 139 297
rect 205 266 235 369
rect 835 267 879 283
rect 879 267 889 315
rect 1309 267 1363 283
rect 1855 267 1909 283
rect 2233 267 2287 283
rect 1437 275 1467 369
rect 1561 275 1571 293
rect 603 277 647 293
rect 699 277 743 293
rect 1517 277 1561 293
rect 1719 277 1763 293
rect 835 283 845 317
rect 1309 283 1319 317
rect 1353 283 1363 333
rect 1855 283 1865 317
rect 1899 283 1909 333
rect 2233 283 2243 317
rect 2277 283 2287 333
rect 889 285 963 315
rect 963 285 993 413
rect 625 293 655 413
rect 721 293 751 413
rect 1741 293 1771 369
rect 507 297 551 313
rect 529 313 559 413
rect 879 315 889 333
rect 1173 316 1227 332
rect 2097 316 2151 332
rect 835 317 879 333
rect 1309 317 1353 333
rect 1855 317 1899 333
rect 2233 317 2277 333
rect 1061 322 1127 332
rect 1985 322 2051 332
rect 1061 332 1077 366
rect 1111 332 1127 366
rect 1173 332 1183 366
rect 1217 332 1227 382
rect 1985 332 2001 366
rect 2035 332 2051 366
rect 2097 332 2107 366
rect 2141 332 2151 382
rect 847 333 877 413
rect 1321 333 1351 413
rect 1867 333 1897 413
rect 2245 333 2275 413
rect 1061 366 1127 376
rect 1173 366 1217 382
rect 1985 366 2051 376
rect 2097 366 2141 382
rect 1079 376 1109 413
rect 2003 376 2033 413
rect 1195 382 1217 413
rect 1217 382 1225 413
rect 2119 382 2141 413
rect 2141 382 2149 413
rect 109 497 139 523
rect 205 497 235 523
rect 433 497 463 523
rect 529 497 559 523
rect 625 497 655 523
rect 721 497 751 523
rect 847 497 877 523
rect 963 497 993 523
rect 1079 497 1109 523
rect 1195 497 1225 523
rect 1321 497 1351 523
rect 1437 497 1467 523
rect 1645 497 1675 523
rect 1741 497 1771 523
rect 1867 497 1897 523
rect 2003 497 2033 523
rect 2119 497 2149 523
rect 2245 497 2275 523
<< ndiffc >>
rect 39 69 73 103
rect 155 69 189 103
rect 271 69 305 103
rect 383 69 417 103
rect 479 69 513 103
rect 777 69 811 103
rect 913 69 947 103
rect 1009 69 1043 103
rect 1145 69 1179 103
rect 1251 69 1285 103
rect 1387 69 1421 103
rect 1483 69 1517 103
rect 1595 69 1629 103
rect 1691 69 1725 103
rect 1797 69 1831 103
rect 1933 69 1967 103
rect 2069 69 2103 103
rect 2175 69 2209 103
rect 2311 69 2345 103
<< pdiffc >>
rect 39 438 73 472
rect 155 438 189 472
rect 271 438 305 472
rect 383 438 417 472
rect 479 438 513 472
rect 777 438 811 472
rect 913 438 947 472
rect 1009 438 1043 472
rect 1145 438 1179 472
rect 1251 438 1285 472
rect 1387 438 1421 472
rect 1483 438 1517 472
rect 1595 438 1629 472
rect 1691 438 1725 472
rect 1797 438 1831 472
rect 1933 438 1967 472
rect 2069 438 2103 472
rect 2175 438 2209 472
rect 2311 438 2345 472
<< polycont >>
rect 1077 157 1111 191
rect 2001 157 2035 191
rect 299 171 333 205
rect 845 171 879 205
rect 1319 171 1353 205
rect 1865 171 1899 205
rect 2243 171 2277 205
rect 107 215 141 249
rect 203 216 237 250
rect 613 243 647 277
rect 709 243 743 277
rect 1527 243 1561 277
rect 1729 243 1763 277
rect 517 263 551 297
rect 845 283 879 317
rect 1319 283 1353 317
rect 1865 283 1899 317
rect 2243 283 2277 317
rect 1077 332 1111 366
rect 1183 332 1217 366
rect 2001 332 2035 366
rect 2107 332 2141 366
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
rect 2363 -17 2392 17
rect 155 17 189 69
rect 479 17 513 69
rect 1145 17 1179 69
rect 1483 17 1517 69
rect 1691 17 1725 69
rect 2069 17 2103 69
rect 39 53 73 69
rect 271 53 305 69
rect 383 53 417 69
rect 777 53 811 69
rect 913 53 947 69
rect 1009 53 1043 69
rect 1251 53 1285 69
rect 1387 53 1421 69
rect 1595 53 1629 69
rect 1797 53 1831 69
rect 1933 53 1967 69
rect 2175 53 2209 69
rect 2311 53 2345 69
rect 39 103 73 438
rect 155 103 189 119
rect 271 103 305 155
rect 479 103 513 119
rect 777 103 811 243
rect 913 103 947 243
rect 1009 103 1043 243
rect 1145 103 1179 119
rect 1251 103 1285 332
rect 1387 103 1421 243
rect 1483 103 1517 119
rect 1595 103 1629 438
rect 1691 103 1725 119
rect 1797 103 1831 243
rect 1933 103 1967 243
rect 2069 103 2103 119
rect 2175 103 2209 243
rect 2311 103 2345 243
rect 383 119 417 438
rect 845 119 879 171
rect 1319 119 1353 171
rect 1865 119 1899 171
rect 2243 119 2277 171
rect 1077 141 1111 157
rect 2001 141 2035 157
rect 271 155 333 171
rect 1111 157 1179 191
rect 2035 157 2103 191
rect 271 171 299 205
rect 709 191 743 243
rect 1077 191 1111 207
rect 1145 191 1179 316
rect 2001 191 2035 207
rect 2069 191 2103 316
rect 107 199 141 215
rect 203 200 237 216
rect 271 205 333 221
rect 845 205 879 221
rect 1319 205 1353 221
rect 1865 205 1899 221
rect 2243 205 2277 221
rect 271 221 305 413
rect 613 227 647 243
rect 1527 227 1561 243
rect 1729 227 1763 243
rect 1629 243 1729 277
rect 517 247 551 263
rect 203 250 237 266
rect 417 263 517 297
rect 551 263 567 297
rect 845 267 879 283
rect 1319 267 1353 283
rect 1865 267 1899 283
rect 2243 267 2277 283
rect 613 277 647 332
rect 709 277 743 293
rect 777 277 811 438
rect 913 277 947 438
rect 1009 277 1043 438
rect 1387 277 1421 438
rect 1527 277 1561 293
rect 1729 277 1763 293
rect 1797 277 1831 438
rect 1933 277 1967 438
rect 2175 277 2209 438
rect 2311 277 2345 438
rect 517 297 551 313
rect 1077 316 1111 332
rect 1145 316 1217 332
rect 2001 316 2035 332
rect 2069 316 2141 332
rect 845 317 879 413
rect 1319 317 1353 413
rect 1865 317 1899 413
rect 2243 317 2277 413
rect 1145 332 1183 366
rect 2069 332 2107 366
rect 1077 366 1111 382
rect 1145 366 1217 382
rect 1251 366 1285 438
rect 2001 366 2035 382
rect 2069 366 2141 382
rect 155 422 189 438
rect 479 422 513 438
rect 1145 422 1179 438
rect 1483 422 1517 438
rect 1691 422 1725 438
rect 2069 422 2103 438
rect 39 472 73 488
rect 155 472 189 527
rect 271 472 305 488
rect 383 472 417 488
rect 479 472 513 527
rect 777 472 811 488
rect 913 472 947 488
rect 1009 472 1043 488
rect 1145 472 1179 527
rect 1251 472 1285 488
rect 1387 472 1421 488
rect 1483 472 1517 527
rect 1595 472 1629 488
rect 1691 472 1725 527
rect 1797 472 1831 488
rect 1933 472 1967 488
rect 2069 472 2103 527
rect 2175 472 2209 488
rect 2311 472 2345 488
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
rect 2363 527 2392 561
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
rect 383 85 417 119
rect 845 85 879 119
rect 1319 85 1353 119
rect 1865 85 1899 119
rect 2243 85 2277 119
rect 709 157 743 191
rect 1077 157 1111 191
rect 2001 157 2035 191
rect 107 243 141 277
rect 777 243 811 277
rect 913 243 947 277
rect 1009 243 1043 277
rect 1387 243 1421 277
rect 1797 243 1831 277
rect 1933 243 1967 277
rect 2175 243 2209 277
rect 2311 243 2345 277
rect 613 332 647 366
rect 1077 332 1111 366
rect 1251 332 1285 366
rect 2001 332 2035 366
rect 271 413 305 447
rect 845 413 879 447
rect 1319 413 1353 447
rect 1865 413 1899 447
rect 2243 413 2277 447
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
<< metal1 >>
rect 0 -48 2392 -17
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
rect 2363 -17 2392 48
rect 0 17 2363 48
rect 371 79 417 85
rect 417 79 429 88
rect 833 79 879 85
rect 879 79 891 88
rect 1307 79 1353 85
rect 1353 79 1365 88
rect 1853 79 1899 85
rect 1899 79 1911 88
rect 2231 79 2289 85
rect 371 85 383 119
rect 833 85 845 119
rect 1307 85 1319 119
rect 1853 85 1865 119
rect 2231 85 2243 119
rect 2277 85 2289 119
rect 417 88 833 116
rect 879 88 1307 116
rect 1353 88 1853 116
rect 1899 88 2231 116
rect 417 116 429 125
rect 879 116 891 125
rect 1353 116 1365 125
rect 1899 116 1911 125
rect 371 119 417 125
rect 833 119 879 125
rect 1307 119 1353 125
rect 1853 119 1899 125
rect 2231 119 2289 125
rect 694 148 700 200
rect 752 148 758 200
rect 1062 148 1068 200
rect 1120 148 1126 200
rect 2131 148 2137 200
rect 2189 148 2195 200
rect 1989 151 2047 157
rect 1989 157 2001 191
rect 2035 157 2047 191
rect 1254 160 1989 188
rect 2195 160 2206 200
rect 1254 188 1282 274
rect 1989 191 2047 197
rect 2178 200 2206 237
rect 92 234 98 286
rect 150 234 156 286
rect 762 234 768 286
rect 820 234 826 286
rect 898 234 904 286
rect 956 234 962 286
rect 1372 234 1378 286
rect 1430 234 1436 286
rect 1782 234 1788 286
rect 1840 234 1846 286
rect 2296 234 2302 286
rect 2354 234 2360 286
rect 997 237 1043 243
rect 1043 237 1055 246
rect 1921 237 1979 243
rect 2163 237 2221 243
rect 997 243 1009 277
rect 1921 243 1933 277
rect 1967 243 1979 274
rect 2163 243 2175 277
rect 2209 243 2221 277
rect 1043 246 1055 277
rect 1055 246 1254 274
rect 1979 246 2091 274
rect 2091 246 2092 363
rect 2092 246 2098 375
rect 2098 246 2119 323
rect 1967 274 1979 283
rect 997 277 1055 283
rect 1921 277 1967 283
rect 2163 277 2221 283
rect 598 323 604 375
rect 656 323 662 375
rect 1062 323 1068 375
rect 1120 323 1126 375
rect 1236 323 1242 375
rect 1294 323 1300 375
rect 1986 323 1992 375
rect 2044 323 2050 375
rect 2150 323 2156 375
rect 259 407 305 413
rect 305 407 317 416
rect 833 407 879 413
rect 879 407 891 416
rect 1307 407 1353 413
rect 1353 407 1365 416
rect 1853 407 1899 413
rect 1899 407 1911 416
rect 2231 407 2289 413
rect 259 413 271 447
rect 833 413 845 447
rect 1307 413 1319 447
rect 1853 413 1865 447
rect 2231 413 2243 447
rect 2277 413 2289 447
rect 305 416 833 444
rect 879 416 1307 444
rect 1353 416 1853 444
rect 1899 416 2231 444
rect 305 444 317 453
rect 879 444 891 453
rect 1353 444 1365 453
rect 1899 444 1911 453
rect 259 447 305 453
rect 833 447 879 453
rect 1307 447 1353 453
rect 1853 447 1899 453
rect 2231 447 2289 453
rect 0 496 2392 527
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
rect 2363 527 2392 592
rect 0 561 2363 592
<< via1 >>
rect 700 148 752 200
rect 1068 148 1120 200
rect 2137 148 2189 200
rect 98 234 150 286
rect 768 234 820 286
rect 904 234 956 286
rect 1378 234 1430 286
rect 1788 234 1840 286
rect 2302 234 2354 286
rect 604 323 656 375
rect 1068 323 1120 375
rect 1242 323 1294 375
rect 1992 323 2044 375
rect 2098 323 2150 375
<< metal2 >>
rect 694 148 700 200
rect 752 148 758 160
rect 1062 148 1068 200
rect 1120 148 1126 160
rect 2131 148 2137 200
rect 2189 148 2195 200
rect 752 160 1062 188
rect 1120 160 2131 188
rect 752 188 758 200
rect 1120 188 1126 200
rect 92 234 98 286
rect 150 234 156 246
rect 762 234 768 286
rect 820 234 826 286
rect 898 234 904 286
rect 956 234 962 246
rect 1372 234 1378 286
rect 1430 234 1436 286
rect 1782 234 1788 286
rect 1840 234 1846 246
rect 2296 234 2302 286
rect 2354 234 2360 286
rect 150 246 762 274
rect 956 246 1372 274
rect 1840 246 2296 274
rect 150 274 156 286
rect 956 274 962 286
rect 1840 274 1846 286
rect 598 323 604 375
rect 656 323 662 335
rect 1062 323 1068 375
rect 1120 323 1126 363
rect 1236 323 1242 375
rect 1294 323 1300 335
rect 1986 323 1992 375
rect 2044 323 2050 375
rect 2092 323 2098 375
rect 2150 323 2156 375
rect 656 335 1062 363
rect 1126 335 1195 363
rect 1294 335 1986 363
rect 656 363 662 375
rect 1120 363 1126 375
rect 1167 363 1195 416
rect 1294 363 1300 375
rect 2110 375 2138 444
rect 1167 416 2110 444
<< labels >>
flabel locali s 1527 243 1561 277 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 203 216 237 250 0 FreeSans 200 0 0 0 GATE
port 2 nsew clock input
flabel metal1 s 0 -48 2392 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 60 63 94 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 450 63 484 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 2392 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 39 243 73 277 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
rlabel locali s 1009 295 1043 329 0 x1
rlabel locali s 1251 295 1285 329 0 x3
rlabel locali s 1933 295 1967 329 0 x4
rlabel locali s 2175 295 2209 329 0 x2
rlabel locali s 777 295 811 329 0 c
rlabel locali s 913 295 947 329 0 dn
rlabel locali s 1797 295 1831 329 0 dp
rlabel locali s 271 295 305 329 0 gn
rlabel locali s 383 295 417 329 0 gp
<< properties >>
string GENERATOR cells/dlhr/draw.py (placement by coordinate; metal by its track search)
string FIXED_BBOX 0 0 2392 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 2392 203
string MASKHINTS_PSDM 0 271 2392 582
string MASKHINTS_HVTP 0 250 2392 544
string MASKHINTS_NPC 0 137 2392 386
<< end >>
