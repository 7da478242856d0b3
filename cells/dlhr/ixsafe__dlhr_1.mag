magic
tech sky130A
magscale 1 2
timestamp 1766102400
<< nwell >>
rect -38 261 2614 582
<< pwell >>
rect 0 0 2576 203
<< ndiff >>
rect 27 47 109 69
rect 139 47 189 69
rect 189 47 205 131
rect 235 47 305 69
rect 305 47 321 103
rect 351 47 401 69
rect 401 47 417 103
rect 447 47 517 69
rect 517 47 533 103
rect 563 47 613 69
rect 613 47 629 103
rect 659 47 725 131
rect 755 47 821 131
rect 851 47 947 69
rect 977 47 1047 69
rect 1047 47 1083 103
rect 1113 47 1219 69
rect 1249 47 1335 69
rect 1365 47 1461 69
rect 1491 47 1561 69
rect 1561 47 1577 103
rect 1607 47 1657 69
rect 1657 47 1669 103
rect 1723 47 1769 69
rect 1769 47 1785 103
rect 1815 47 1865 69
rect 1865 47 1881 103
rect 1911 47 2007 69
rect 2037 47 2143 69
rect 2173 47 2259 69
rect 2289 47 2385 69
rect 2415 47 2485 69
rect 2485 47 2497 103
rect 27 69 39 103
rect 73 69 109 177
rect 139 69 155 103
rect 235 69 271 103
rect 351 69 367 103
rect 447 69 483 103
rect 563 69 579 103
rect 851 69 877 103
rect 911 69 947 131
rect 977 69 1013 103
rect 1113 69 1149 103
rect 1183 69 1219 119
rect 1249 69 1285 103
rect 1319 69 1335 119
rect 1365 69 1391 103
rect 1425 69 1461 131
rect 1491 69 1527 103
rect 1607 69 1623 103
rect 1723 69 1735 103
rect 1815 69 1831 103
rect 1911 69 1937 103
rect 1971 69 2007 131
rect 2037 69 2073 103
rect 2107 69 2143 119
rect 2173 69 2209 103
rect 2243 69 2259 119
rect 2289 69 2315 103
rect 2349 69 2385 131
rect 2415 69 2451 103
rect 27 103 73 177
rect 139 103 189 177
rect 235 103 321 131
rect 351 103 417 131
rect 447 103 533 131
rect 563 103 629 131
rect 851 103 911 131
rect 977 103 1083 131
rect 1113 103 1183 131
rect 1249 103 1319 119
rect 1365 103 1391 119
rect 1391 103 1425 131
rect 1491 103 1577 131
rect 1607 103 1669 131
rect 1723 103 1785 131
rect 1815 103 1881 131
rect 1911 103 1971 131
rect 2037 103 2107 131
rect 2173 103 2243 119
rect 2289 103 2315 119
rect 2315 103 2349 131
rect 2415 103 2497 131
<< pdiff >>
rect 27 297 73 438
rect 73 297 109 472
rect 139 297 205 438
rect 235 297 321 438
rect 351 297 401 438
rect 1527 369 1577 413
rect 1607 369 1669 438
rect 1831 369 1865 413
rect 1865 369 1881 472
rect 1911 369 1971 438
rect 401 397 417 497
rect 447 397 533 438
rect 563 397 613 438
rect 613 413 629 497
rect 659 413 725 497
rect 755 413 821 497
rect 851 413 947 438
rect 977 413 1083 438
rect 1113 413 1219 438
rect 1249 413 1335 438
rect 1365 413 1461 438
rect 1491 413 1577 438
rect 1723 413 1785 438
rect 1815 413 1865 438
rect 1971 413 2007 472
rect 2037 413 2143 438
rect 2173 413 2259 438
rect 2289 413 2385 438
rect 2415 413 2497 438
rect 27 438 39 472
rect 139 438 155 472
rect 189 438 205 497
rect 235 438 271 472
rect 305 438 321 497
rect 351 438 367 472
rect 447 438 483 472
rect 517 438 533 497
rect 563 438 579 472
rect 851 438 877 472
rect 911 438 947 497
rect 977 438 1013 472
rect 1047 438 1083 497
rect 1113 438 1149 472
rect 1183 438 1219 497
rect 1249 438 1285 472
rect 1319 438 1335 497
rect 1365 438 1391 472
rect 1425 438 1461 497
rect 1491 438 1527 472
rect 1561 438 1577 497
rect 1607 438 1623 472
rect 1657 438 1669 497
rect 1723 438 1735 472
rect 1769 438 1785 497
rect 1815 438 1831 472
rect 1911 438 1937 472
rect 2037 438 2073 472
rect 2107 438 2143 497
rect 2173 438 2209 472
rect 2243 438 2259 497
rect 2289 438 2315 472
rect 2349 438 2385 497
rect 2415 438 2451 472
rect 2485 438 2497 497
rect 27 472 109 497
rect 139 472 189 497
rect 235 472 305 497
rect 351 472 401 497
rect 447 472 517 497
rect 563 472 613 497
rect 851 472 911 497
rect 977 472 1047 497
rect 1113 472 1183 497
rect 1249 472 1319 497
rect 1365 472 1425 497
rect 1491 472 1561 497
rect 1607 472 1657 497
rect 1723 472 1769 497
rect 1815 472 1881 497
rect 1911 472 2007 497
rect 2037 472 2107 497
rect 2173 472 2243 497
rect 2289 472 2349 497
rect 2415 472 2485 497
<< scnmos >>
rect 109 47 139 177
rect 205 47 235 131
rect 321 47 351 131
rect 417 47 447 131
rect 533 47 563 131
rect 629 47 659 131
rect 725 47 755 131
rect 821 47 851 131
rect 947 47 977 131
rect 1083 47 1113 131
rect 1219 47 1249 119
rect 1335 47 1365 119
rect 1461 47 1491 131
rect 1577 47 1607 131
rect 1785 47 1815 131
rect 1881 47 1911 131
rect 2007 47 2037 131
rect 2143 47 2173 119
rect 2259 47 2289 119
rect 2385 47 2415 131
<< scpmoshvt >>
rect 109 297 139 497
rect 205 297 235 497
rect 321 297 351 497
rect 1577 369 1607 497
rect 1881 369 1911 497
rect 417 397 447 497
rect 533 397 563 497
rect 629 413 659 497
rect 725 413 755 497
rect 821 413 851 497
rect 947 413 977 497
rect 1083 413 1113 497
rect 1219 413 1249 497
rect 1335 413 1365 497
rect 1461 413 1491 497
rect 1785 413 1815 497
rect 2007 413 2037 497
rect 2143 413 2173 497
rect 2259 413 2289 497
rect 2385 413 2415 497
<< poly >>
rect 109 21 139 47
rect 205 21 235 47
rect 321 21 351 47
rect 417 21 447 47
rect 533 21 563 47
rect 629 21 659 47
rect 725 21 755 47
rect 821 21 851 47
rect 947 21 977 47
rect 1083 21 1113 47
rect 1219 21 1249 47
rect 1335 21 1365 47
rect 1461 21 1491 47
rect 1577 21 1607 47
rect 1785 21 1815 47
rect 1881 21 1911 47
rect 2007 21 2037 47
rect 2143 21 2173 47
rect 2259 21 2289 47
rect 2385 21 2415 47
rect 1219 119 1249 147
rect 1335 119 1365 244
rect 2143 119 2173 147
rect 2259 119 2289 244
rect 205 131 235 200
rect 321 131 351 297
rect 417 131 447 155
rect 533 131 563 173
rect 629 131 659 203
rect 725 131 755 227
rect 821 131 851 227
rect 947 131 977 155
rect 1083 131 1113 155
rect 1461 131 1491 155
rect 1577 131 1607 245
rect 1785 131 1815 413
rect 1881 131 1911 227
rect 2007 131 2037 155
rect 2385 131 2415 155
rect 1201 147 1267 157
rect 2125 147 2191 157
rect 405 155 449 171
rect 449 155 459 173
rect 935 155 989 171
rect 1071 155 1125 171
rect 1449 155 1503 171
rect 1995 155 2049 171
rect 2373 155 2427 171
rect 1201 157 1217 191
rect 1251 157 1267 191
rect 2125 157 2141 191
rect 2175 157 2191 191
rect 405 171 415 205
rect 935 171 945 205
rect 979 171 989 221
rect 1071 171 1081 205
rect 1115 171 1125 221
rect 1449 171 1459 205
rect 1493 171 1503 221
rect 1995 171 2005 205
rect 2039 171 2049 221
rect 2373 171 2383 205
rect 2417 171 2427 221
rect 449 173 629 203
rect 109 177 139 199
rect 1201 191 1267 201
rect 2125 191 2191 201
rect 97 199 151 215
rect 193 200 237 216
rect 237 200 247 218
rect 449 203 459 221
rect 533 203 563 397
rect 405 205 449 221
rect 935 205 979 221
rect 1071 205 1115 221
rect 1449 205 1493 221
rect 1995 205 2039 221
rect 2373 205 2417 221
rect 97 215 107 249
rect 141 215 151 249
rect 193 216 203 250
rect 237 218 321 248
rect 417 221 447 397
rect 703 227 757 243
rect 799 227 853 243
rect 1657 227 1701 243
rect 1701 227 1711 245
rect 1859 227 1913 243
rect 703 243 713 277
rect 747 243 757 293
rect 799 243 809 277
rect 843 243 853 293
rect 1657 243 1667 277
rect 1859 243 1869 277
rect 1903 243 1913 293
rect 1219 244 1249 322
rect 1249 244 1365 274
rect 2143 244 2173 322
rect 2173 244 2289 274
rect 1577 245 1657 275
rect 1701 245 1785 275
rect 607 247 661 263
rect 237 248 247 266
rect 97 249 151 265
rect 193 250 237 266
rect 607 263 617 297
rect 651 263 661 313
rect 109 265 139 297
rect 205 266 235 297
rect 935 267 989 283
rect 1071 267 1125 283
rect 1449 267 1503 283
rect 1995 267 2049 283
rect 2373 267 2427 283
rect 1577 275 1607 369
rect 1701 275 1711 293
rect 703 277 747 293
rect 799 277 843 293
rect 1657 277 1701 293
rect 1859 277 1903 293
rect 935 283 945 317
rect 979 283 989 333
rect 1071 283 1081 317
rect 1115 283 1125 333
rect 1449 283 1459 317
rect 1493 283 1503 333
rect 1995 283 2005 317
rect 2039 283 2049 333
rect 2373 283 2383 317
rect 2417 283 2427 333
rect 725 293 755 413
rect 821 293 851 413
rect 1881 293 1911 369
rect 607 297 651 313
rect 629 313 659 413
rect 1313 316 1367 332
rect 2237 316 2291 332
rect 935 317 979 333
rect 1071 317 1115 333
rect 1449 317 1493 333
rect 1995 317 2039 333
rect 2373 317 2417 333
rect 1201 322 1267 332
rect 2125 322 2191 332
rect 1201 332 1217 366
rect 1251 332 1267 366
rect 1313 332 1323 366
rect 1357 332 1367 382
rect 2125 332 2141 366
rect 2175 332 2191 366
rect 2237 332 2247 366
rect 2281 332 2291 382
rect 947 333 977 413
rect 1083 333 1113 413
rect 1461 333 1491 413
rect 2007 333 2037 413
rect 2385 333 2415 413
rect 1201 366 1267 376
rect 1313 366 1357 382
rect 2125 366 2191 376
rect 2237 366 2281 382
rect 1219 376 1249 413
rect 2143 376 2173 413
rect 1335 382 1357 413
rect 1357 382 1365 413
rect 2259 382 2281 413
rect 2281 382 2289 413
rect 109 497 139 523
rect 205 497 235 523
rect 321 497 351 523
rect 417 497 447 523
rect 533 497 563 523
rect 629 497 659 523
rect 725 497 755 523
rect 821 497 851 523
rect 947 497 977 523
rect 1083 497 1113 523
rect 1219 497 1249 523
rect 1335 497 1365 523
rect 1461 497 1491 523
rect 1577 497 1607 523
rect 1785 497 1815 523
rect 1881 497 1911 523
rect 2007 497 2037 523
rect 2143 497 2173 523
rect 2259 497 2289 523
rect 2385 497 2415 523
<< ndiffc >>
rect 39 69 73 103
rect 155 69 189 103
rect 271 69 305 103
rect 367 69 401 103
rect 483 69 517 103
rect 579 69 613 103
rect 877 69 911 103
rect 1013 69 1047 103
rect 1149 69 1183 103
rect 1285 69 1319 103
rect 1391 69 1425 103
rect 1527 69 1561 103
rect 1623 69 1657 103
rect 1735 69 1769 103
rect 1831 69 1865 103
rect 1937 69 1971 103
rect 2073 69 2107 103
rect 2209 69 2243 103
rect 2315 69 2349 103
rect 2451 69 2485 103
<< pdiffc >>
rect 39 438 73 472
rect 155 438 189 472
rect 271 438 305 472
rect 367 438 401 472
rect 483 438 517 472
rect 579 438 613 472
rect 877 438 911 472
rect 1013 438 1047 472
rect 1149 438 1183 472
rect 1285 438 1319 472
rect 1391 438 1425 472
rect 1527 438 1561 472
rect 1623 438 1657 472
rect 1735 438 1769 472
rect 1831 438 1865 472
rect 1937 438 1971 472
rect 2073 438 2107 472
rect 2209 438 2243 472
rect 2315 438 2349 472
rect 2451 438 2485 472
<< polycont >>
rect 1217 157 1251 191
rect 2141 157 2175 191
rect 415 171 449 205
rect 945 171 979 205
rect 1081 171 1115 205
rect 1459 171 1493 205
rect 2005 171 2039 205
rect 2383 171 2417 205
rect 107 215 141 249
rect 203 216 237 250
rect 713 243 747 277
rect 809 243 843 277
rect 1667 243 1701 277
rect 1869 243 1903 277
rect 617 263 651 297
rect 945 283 979 317
rect 1081 283 1115 317
rect 1459 283 1493 317
rect 2005 283 2039 317
rect 2383 283 2417 317
rect 1217 332 1251 366
rect 1323 332 1357 366
rect 2141 332 2175 366
rect 2247 332 2281 366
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
rect 2455 -17 2513 17
rect 2547 -17 2576 17
rect 155 17 189 69
rect 367 17 401 69
rect 579 17 613 69
rect 1285 17 1319 69
rect 1623 17 1657 69
rect 1831 17 1865 69
rect 2209 17 2243 69
rect 39 53 73 69
rect 271 53 305 69
rect 483 53 517 69
rect 877 53 911 69
rect 1013 53 1047 69
rect 1149 53 1183 69
rect 1391 53 1425 69
rect 1527 53 1561 69
rect 1735 53 1769 69
rect 1937 53 1971 69
rect 2073 53 2107 69
rect 2315 53 2349 69
rect 2451 53 2485 69
rect 39 103 73 438
rect 155 103 189 119
rect 271 103 305 413
rect 367 103 401 119
rect 579 103 613 119
rect 877 103 911 332
rect 1013 103 1047 243
rect 1149 103 1183 332
rect 1285 103 1319 119
rect 1391 103 1425 243
rect 1527 103 1561 243
rect 1623 103 1657 119
rect 1735 103 1769 438
rect 1831 103 1865 119
rect 1937 103 1971 243
rect 2073 103 2107 332
rect 2209 103 2243 119
rect 2315 103 2349 332
rect 2451 103 2485 243
rect 483 119 517 438
rect 945 119 979 171
rect 1081 119 1115 171
rect 1459 119 1493 171
rect 2005 119 2039 171
rect 2383 119 2417 171
rect 1217 141 1251 157
rect 2141 141 2175 157
rect 415 155 449 171
rect 1251 157 1319 191
rect 2175 157 2243 191
rect 305 171 415 205
rect 809 191 843 243
rect 1217 191 1251 207
rect 1285 191 1319 316
rect 2141 191 2175 207
rect 2209 191 2243 332
rect 107 199 141 215
rect 203 200 237 216
rect 415 205 449 221
rect 945 205 979 221
rect 1081 205 1115 221
rect 1459 205 1493 221
rect 2005 205 2039 221
rect 2383 205 2417 221
rect 713 227 747 243
rect 1667 227 1701 243
rect 1869 227 1903 243
rect 1769 243 1869 277
rect 617 247 651 263
rect 203 250 237 266
rect 517 263 617 297
rect 651 263 667 297
rect 945 267 979 283
rect 1081 267 1115 283
rect 1459 267 1493 283
rect 2005 267 2039 283
rect 2383 267 2417 283
rect 713 277 747 293
rect 809 277 843 293
rect 1013 277 1047 438
rect 1217 277 1251 332
rect 1391 277 1425 438
rect 1527 277 1561 438
rect 1667 277 1701 293
rect 1869 277 1903 293
rect 1937 277 1971 438
rect 2141 277 2175 332
rect 2451 277 2485 438
rect 617 297 651 313
rect 1285 316 1357 332
rect 2243 316 2247 366
rect 2247 316 2281 332
rect 945 317 979 413
rect 1081 317 1115 413
rect 1459 317 1493 413
rect 2005 317 2039 413
rect 2383 317 2417 413
rect 1285 332 1323 366
rect 877 366 911 438
rect 1149 366 1183 438
rect 1217 366 1251 382
rect 1285 366 1357 382
rect 2073 366 2107 438
rect 2141 366 2175 382
rect 2209 366 2281 382
rect 2315 366 2349 438
rect 155 422 189 438
rect 367 422 401 438
rect 579 422 613 438
rect 1285 422 1319 438
rect 1623 422 1657 438
rect 1831 422 1865 438
rect 2209 422 2243 438
rect 39 472 73 488
rect 155 472 189 527
rect 271 472 305 488
rect 367 472 401 527
rect 483 472 517 488
rect 579 472 613 527
rect 877 472 911 488
rect 1013 472 1047 488
rect 1149 472 1183 488
rect 1285 472 1319 527
rect 1391 472 1425 488
rect 1527 472 1561 488
rect 1623 472 1657 527
rect 1735 472 1769 488
rect 1831 472 1865 527
rect 1937 472 1971 488
rect 2073 472 2107 488
rect 2209 472 2243 527
rect 2315 472 2349 488
rect 2451 472 2485 488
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
rect 2455 527 2513 561
rect 2547 527 2576 561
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
rect 2513 -17 2547 17
rect 483 85 517 119
rect 945 85 979 119
rect 1081 85 1115 119
rect 1459 85 1493 119
rect 2005 85 2039 119
rect 2383 85 2417 119
rect 809 157 843 191
rect 1217 157 1251 191
rect 107 243 141 277
rect 713 243 747 277
rect 1013 243 1047 277
rect 1217 243 1251 277
rect 1391 243 1425 277
rect 1527 243 1561 277
rect 1937 243 1971 277
rect 2141 243 2175 277
rect 2451 243 2485 277
rect 877 332 911 366
rect 1149 332 1183 366
rect 2073 332 2107 366
rect 2209 332 2243 366
rect 2315 332 2349 366
rect 271 413 305 447
rect 945 413 979 447
rect 1081 413 1115 447
rect 1459 413 1493 447
rect 2005 413 2039 447
rect 2383 413 2417 447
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
rect 2513 527 2547 561
<< metal1 >>
rect 0 -48 2576 -17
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
rect 2455 -17 2513 17
rect 2547 -17 2576 48
rect 0 17 2547 48
rect 471 79 517 85
rect 517 79 529 88
rect 933 79 979 85
rect 979 79 991 88
rect 1069 79 1115 85
rect 1115 79 1127 88
rect 1447 79 1493 85
rect 1493 79 1505 88
rect 1993 79 2039 85
rect 2039 79 2051 88
rect 2371 79 2429 85
rect 471 85 483 119
rect 933 85 945 119
rect 1069 85 1081 119
rect 1447 85 1459 119
rect 1993 85 2005 119
rect 2371 85 2383 119
rect 2417 85 2429 119
rect 517 88 933 116
rect 979 88 1069 116
rect 1115 88 1447 116
rect 1493 88 1993 116
rect 2039 88 2371 116
rect 517 116 529 125
rect 979 116 991 125
rect 1115 116 1127 125
rect 1493 116 1505 125
rect 2039 116 2051 125
rect 471 119 517 125
rect 933 119 979 125
rect 1069 119 1115 125
rect 1447 119 1493 125
rect 1993 119 2039 125
rect 2371 119 2429 125
rect 794 148 800 200
rect 852 148 858 200
rect 1202 148 1208 200
rect 1260 148 1266 200
rect 1347 148 1353 200
rect 1405 148 1411 200
rect 1560 148 1566 200
rect 1618 148 1624 160
rect 1744 148 1750 200
rect 1802 148 1808 200
rect 2126 148 2132 200
rect 2184 148 2190 200
rect 914 160 1118 188
rect 1118 160 1146 246
rect 1618 160 1744 188
rect 914 188 942 274
rect 1618 188 1624 200
rect 1365 200 1393 237
rect 2144 200 2172 237
rect 92 234 98 286
rect 150 234 156 286
rect 998 234 1004 286
rect 1056 234 1062 286
rect 1512 234 1518 286
rect 1570 234 1576 286
rect 1922 234 1928 286
rect 1980 234 1986 286
rect 2436 234 2442 286
rect 2494 234 2500 286
rect 701 237 747 243
rect 747 237 759 246
rect 1205 237 1263 243
rect 1365 237 1425 243
rect 1425 237 1437 277
rect 2129 237 2187 243
rect 701 243 713 277
rect 1205 243 1217 277
rect 1251 243 1263 274
rect 1365 243 1379 274
rect 1379 243 1391 277
rect 2129 243 2141 277
rect 2175 243 2187 277
rect 747 246 759 277
rect 759 246 914 274
rect 1118 246 1205 274
rect 1263 246 1335 274
rect 1251 274 1263 283
rect 1307 274 1335 335
rect 701 277 759 283
rect 1205 277 1251 283
rect 1379 277 1437 283
rect 2129 277 2187 283
rect 804 323 810 375
rect 862 323 868 332
rect 1134 323 1140 375
rect 1192 323 1198 375
rect 2194 323 2200 375
rect 2252 323 2258 375
rect 2300 323 2306 375
rect 2358 323 2364 375
rect 868 326 923 332
rect 2061 326 2119 332
rect 862 332 877 366
rect 911 332 923 366
rect 2061 332 2073 366
rect 2107 332 2119 366
rect 1307 335 2061 363
rect 862 366 868 375
rect 868 366 923 372
rect 2061 366 2119 372
rect 259 407 305 413
rect 305 407 317 416
rect 933 407 979 413
rect 979 407 991 416
rect 1069 407 1115 413
rect 1115 407 1127 416
rect 1447 407 1493 413
rect 1493 407 1505 416
rect 1993 407 2039 413
rect 2039 407 2051 416
rect 2371 407 2429 413
rect 259 413 271 447
rect 933 413 945 447
rect 1069 413 1081 447
rect 1447 413 1459 447
rect 1993 413 2005 447
rect 2371 413 2383 447
rect 2417 413 2429 447
rect 305 416 933 444
rect 979 416 1069 444
rect 1115 416 1447 444
rect 1493 416 1993 444
rect 2039 416 2371 444
rect 305 444 317 453
rect 979 444 991 453
rect 1115 444 1127 453
rect 1493 444 1505 453
rect 2039 444 2051 453
rect 259 447 305 453
rect 933 447 979 453
rect 1069 447 1115 453
rect 1447 447 1493 453
rect 1993 447 2039 453
rect 2371 447 2429 453
rect 0 496 2576 527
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
rect 2455 527 2513 561
rect 2547 527 2576 592
rect 0 561 2547 592
<< via1 >>
rect 800 148 852 200
rect 1208 148 1260 200
rect 1353 148 1405 200
rect 1566 148 1618 200
rect 1750 148 1802 200
rect 2132 148 2184 200
rect 98 234 150 286
rect 1004 234 1056 286
rect 1518 234 1570 286
rect 1928 234 1980 286
rect 2442 234 2494 286
rect 810 323 862 375
rect 1140 323 1192 375
rect 2200 323 2252 375
rect 2306 323 2358 375
<< metal2 >>
rect 794 148 800 200
rect 852 148 858 160
rect 1202 148 1208 200
rect 1260 148 1266 200
rect 1347 148 1353 200
rect 1405 148 1411 160
rect 1560 148 1566 200
rect 1618 148 1624 200
rect 1744 148 1750 200
rect 1802 148 1808 160
rect 2126 148 2132 200
rect 2184 148 2190 200
rect 852 160 1202 188
rect 1405 160 1560 188
rect 1802 160 2126 188
rect 852 188 858 200
rect 914 188 942 363
rect 1405 188 1411 200
rect 1802 188 1808 200
rect 92 234 98 286
rect 150 234 156 286
rect 998 234 1004 286
rect 1056 234 1062 246
rect 1512 234 1518 286
rect 1570 234 1576 286
rect 1922 234 1928 286
rect 1980 234 1986 246
rect 2436 234 2442 286
rect 2494 234 2500 286
rect 1056 246 1512 274
rect 1980 246 2436 274
rect 1056 274 1062 286
rect 1980 274 1986 286
rect 110 286 138 335
rect 804 323 810 375
rect 862 323 868 375
rect 1134 323 1140 375
rect 1192 323 1198 335
rect 2194 323 2200 375
rect 2252 323 2258 375
rect 2300 323 2306 375
rect 2358 323 2364 375
rect 110 335 804 363
rect 942 335 1050 363
rect 1050 335 1078 416
rect 1192 335 2194 363
rect 1192 363 1198 375
rect 2318 375 2346 444
rect 1050 416 2318 444
<< labels >>
flabel locali s 1667 243 1701 277 0 FreeSans 200 0 0 0 D
port 1 nsew signal input
flabel locali s 203 216 237 250 0 FreeSans 200 0 0 0 GATE
port 2 nsew clock input
flabel metal1 s 0 -48 2576 48 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 60 63 94 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 450 63 484 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 0 496 2576 592 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 39 243 73 277 0 FreeSans 200 0 0 0 Q
port 7 nsew signal output
rlabel locali s 1149 295 1183 329 0 x1
rlabel locali s 1391 295 1425 329 0 x3
rlabel locali s 2073 295 2107 329 0 x4
rlabel locali s 2315 295 2349 329 0 x2
rlabel locali s 877 295 911 329 0 c
rlabel locali s 1013 295 1047 329 0 dn
rlabel locali s 1735 295 1769 329 0 t
rlabel locali s 1937 295 1971 329 0 dp
rlabel locali s 271 295 305 329 0 gn
rlabel locali s 483 295 517 329 0 gp
rlabel ndiff s 682 67 702 87 0 cn1
rlabel ndiff s 778 67 798 87 0 cn2
rlabel pdiff s 682 433 702 453 0 cp1
rlabel pdiff s 778 433 798 453 0 cp2
<< properties >>
string GENERATOR cells/dlhr/draw.py (placement by coordinate; metal by its track search)
string FIXED_BBOX 0 0 2576 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NSDM 0 -38 2576 203
string MASKHINTS_PSDM 0 271 2576 582
string MASKHINTS_HVTP 0 250 2576 544
string MASKHINTS_NPC 0 137 2576 386
<< end >>
