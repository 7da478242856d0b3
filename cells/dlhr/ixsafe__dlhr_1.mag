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
rect 1113 47 1163 69
rect 1163 47 1179 103
rect 1209 47 1305 69
rect 1335 47 1441 69
rect 1471 47 1557 69
rect 1587 47 1683 69
rect 1713 47 1783 69
rect 1783 47 1795 103
rect 1849 47 1895 69
rect 1895 47 1911 103
rect 1941 47 2037 69
rect 2067 47 2173 69
rect 2203 47 2289 69
rect 2319 47 2415 69
rect 2445 47 2515 69
rect 2515 47 2527 103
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
rect 1113 69 1129 103
rect 1209 69 1235 103
rect 1269 69 1305 131
rect 1335 69 1371 103
rect 1405 69 1441 119
rect 1471 69 1507 103
rect 1541 69 1557 119
rect 1587 69 1613 103
rect 1647 69 1683 131
rect 1713 69 1749 103
rect 1849 69 1861 103
rect 1941 69 1967 103
rect 2001 69 2037 131
rect 2067 69 2103 103
rect 2137 69 2173 119
rect 2203 69 2239 103
rect 2273 69 2289 119
rect 2319 69 2345 103
rect 2379 69 2415 131
rect 2445 69 2481 103
rect 27 103 73 177
rect 139 103 189 177
rect 235 103 321 131
rect 351 103 417 131
rect 447 103 533 131
rect 563 103 629 131
rect 851 103 911 131
rect 977 103 1083 131
rect 1113 103 1179 131
rect 1209 103 1269 131
rect 1335 103 1405 131
rect 1471 103 1541 119
rect 1587 103 1613 119
rect 1613 103 1647 131
rect 1713 103 1795 131
rect 1849 103 1911 131
rect 1941 103 2001 131
rect 2067 103 2137 131
rect 2203 103 2273 119
rect 2319 103 2345 119
rect 2345 103 2379 131
rect 2445 103 2527 131
<< pdiff >>
rect 27 297 73 438
rect 73 297 109 472
rect 139 297 205 438
rect 235 297 321 438
rect 351 297 401 438
rect 1013 369 1083 413
rect 1113 369 1179 438
rect 1209 369 1269 438
rect 1849 369 1911 438
rect 1941 369 2001 438
rect 401 397 417 497
rect 447 397 533 438
rect 563 397 613 438
rect 613 413 629 497
rect 659 413 725 497
rect 755 413 821 497
rect 851 413 947 438
rect 977 413 1083 438
rect 1269 413 1305 472
rect 1335 413 1441 438
rect 1471 413 1557 438
rect 1587 413 1683 438
rect 1713 413 1795 438
rect 2001 413 2037 472
rect 2067 413 2173 438
rect 2203 413 2289 438
rect 2319 413 2415 438
rect 2445 413 2527 438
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
rect 1113 438 1129 472
rect 1163 438 1179 497
rect 1209 438 1235 472
rect 1335 438 1371 472
rect 1405 438 1441 497
rect 1471 438 1507 472
rect 1541 438 1557 497
rect 1587 438 1613 472
rect 1647 438 1683 497
rect 1713 438 1749 472
rect 1783 438 1795 497
rect 1849 438 1861 472
rect 1895 438 1911 497
rect 1941 438 1967 472
rect 2067 438 2103 472
rect 2137 438 2173 497
rect 2203 438 2239 472
rect 2273 438 2289 497
rect 2319 438 2345 472
rect 2379 438 2415 497
rect 2445 438 2481 472
rect 2515 438 2527 497
rect 27 472 109 497
rect 139 472 189 497
rect 235 472 305 497
rect 351 472 401 497
rect 447 472 517 497
rect 563 472 613 497
rect 851 472 911 497
rect 977 472 1047 497
rect 1113 472 1163 497
rect 1209 472 1305 497
rect 1335 472 1405 497
rect 1471 472 1541 497
rect 1587 472 1647 497
rect 1713 472 1783 497
rect 1849 472 1895 497
rect 1941 472 2037 497
rect 2067 472 2137 497
rect 2203 472 2273 497
rect 2319 472 2379 497
rect 2445 472 2515 497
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
rect 1179 47 1209 131
rect 1305 47 1335 131
rect 1441 47 1471 119
rect 1557 47 1587 119
rect 1683 47 1713 131
rect 1911 47 1941 131
rect 2037 47 2067 131
rect 2173 47 2203 119
rect 2289 47 2319 119
rect 2415 47 2445 131
<< scpmoshvt >>
rect 109 297 139 497
rect 205 297 235 497
rect 321 297 351 497
rect 1083 369 1113 497
rect 1179 369 1209 497
rect 1911 369 1941 497
rect 417 397 447 497
rect 533 397 563 497
rect 629 413 659 497
rect 725 413 755 497
rect 821 413 851 497
rect 947 413 977 497
rect 1305 413 1335 497
rect 1441 413 1471 497
rect 1557 413 1587 497
rect 1683 413 1713 497
rect 2037 413 2067 497
rect 2173 413 2203 497
rect 2289 413 2319 497
rect 2415 413 2445 497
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
rect 1179 21 1209 47
rect 1305 21 1335 47
rect 1441 21 1471 47
rect 1557 21 1587 47
rect 1683 21 1713 47
rect 1911 21 1941 47
rect 2037 21 2067 47
rect 2173 21 2203 47
rect 2289 21 2319 47
rect 2415 21 2445 47
rect 1441 119 1471 147
rect 1557 119 1587 244
rect 2173 119 2203 147
rect 2289 119 2319 244
rect 205 131 235 200
rect 321 131 351 297
rect 417 131 447 155
rect 533 131 563 173
rect 629 131 659 203
rect 725 131 755 227
rect 821 131 851 227
rect 947 131 977 155
rect 1083 131 1113 167
rect 1179 131 1209 267
rect 1305 131 1335 155
rect 1683 131 1713 155
rect 1911 131 1941 227
rect 2037 131 2067 155
rect 2415 131 2445 155
rect 1423 147 1489 157
rect 2155 147 2221 157
rect 405 155 449 171
rect 449 155 459 173
rect 935 155 989 171
rect 1293 155 1347 171
rect 1671 155 1725 171
rect 2025 155 2079 171
rect 2403 155 2457 171
rect 1423 157 1439 191
rect 1473 157 1489 191
rect 2155 157 2171 191
rect 2205 157 2221 191
rect 1071 167 1125 183
rect 405 171 415 205
rect 935 171 945 205
rect 979 171 989 221
rect 1293 171 1303 205
rect 1337 171 1347 221
rect 1671 171 1681 205
rect 1715 171 1725 221
rect 2025 171 2035 205
rect 2069 171 2079 221
rect 2403 171 2413 205
rect 2447 171 2457 221
rect 449 173 629 203
rect 109 177 139 199
rect 1071 183 1081 217
rect 1115 183 1125 233
rect 1423 191 1489 201
rect 2155 191 2221 201
rect 97 199 151 215
rect 193 200 237 216
rect 237 200 247 218
rect 449 203 459 221
rect 533 203 563 397
rect 405 205 449 221
rect 935 205 979 221
rect 1293 205 1337 221
rect 1671 205 1715 221
rect 2025 205 2069 221
rect 2403 205 2447 221
rect 97 215 107 249
rect 141 215 151 249
rect 193 216 203 250
rect 1071 217 1115 233
rect 237 218 321 248
rect 417 221 447 397
rect 703 227 757 243
rect 799 227 853 243
rect 1889 227 1943 243
rect 1083 233 1113 369
rect 703 243 713 277
rect 747 243 757 293
rect 799 243 809 277
rect 843 243 853 293
rect 1889 243 1899 277
rect 1933 243 1943 293
rect 1441 244 1471 322
rect 1471 244 1587 274
rect 2173 244 2203 322
rect 2203 244 2319 274
rect 607 247 661 263
rect 237 248 247 266
rect 97 249 151 265
rect 193 250 237 266
rect 607 263 617 297
rect 651 263 661 313
rect 109 265 139 297
rect 205 266 235 297
rect 935 267 989 283
rect 1157 267 1201 283
rect 1201 267 1211 333
rect 1293 267 1347 283
rect 1671 267 1725 283
rect 2025 267 2079 283
rect 2403 267 2457 283
rect 703 277 747 293
rect 799 277 843 293
rect 1889 277 1933 293
rect 935 283 945 317
rect 979 283 989 333
rect 1157 283 1167 317
rect 1293 283 1303 317
rect 1337 283 1347 333
rect 1671 283 1681 317
rect 1715 283 1725 333
rect 2025 283 2035 317
rect 2069 283 2079 333
rect 2403 283 2413 317
rect 2447 283 2457 333
rect 725 293 755 413
rect 821 293 851 413
rect 1911 293 1941 369
rect 607 297 651 313
rect 629 313 659 413
rect 1535 316 1589 332
rect 2267 316 2321 332
rect 935 317 979 333
rect 1157 317 1201 333
rect 1293 317 1337 333
rect 1671 317 1715 333
rect 2025 317 2069 333
rect 2403 317 2447 333
rect 1423 322 1489 332
rect 2155 322 2221 332
rect 1423 332 1439 366
rect 1473 332 1489 366
rect 1535 332 1545 366
rect 1579 332 1589 382
rect 2155 332 2171 366
rect 2205 332 2221 366
rect 2267 332 2277 366
rect 2311 332 2321 382
rect 947 333 977 413
rect 1179 333 1201 369
rect 1201 333 1209 369
rect 1305 333 1335 413
rect 1683 333 1713 413
rect 2037 333 2067 413
rect 2415 333 2445 413
rect 1423 366 1489 376
rect 1535 366 1579 382
rect 2155 366 2221 376
rect 2267 366 2311 382
rect 1441 376 1471 413
rect 2173 376 2203 413
rect 1557 382 1579 413
rect 1579 382 1587 413
rect 2289 382 2311 413
rect 2311 382 2319 413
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
rect 1179 497 1209 523
rect 1305 497 1335 523
rect 1441 497 1471 523
rect 1557 497 1587 523
rect 1683 497 1713 523
rect 1911 497 1941 523
rect 2037 497 2067 523
rect 2173 497 2203 523
rect 2289 497 2319 523
rect 2415 497 2445 523
<< ndiffc >>
rect 39 69 73 103
rect 155 69 189 103
rect 271 69 305 103
rect 367 69 401 103
rect 483 69 517 103
rect 579 69 613 103
rect 877 69 911 103
rect 1013 69 1047 103
rect 1129 69 1163 103
rect 1235 69 1269 103
rect 1371 69 1405 103
rect 1507 69 1541 103
rect 1613 69 1647 103
rect 1749 69 1783 103
rect 1861 69 1895 103
rect 1967 69 2001 103
rect 2103 69 2137 103
rect 2239 69 2273 103
rect 2345 69 2379 103
rect 2481 69 2515 103
<< pdiffc >>
rect 39 438 73 472
rect 155 438 189 472
rect 271 438 305 472
rect 367 438 401 472
rect 483 438 517 472
rect 579 438 613 472
rect 877 438 911 472
rect 1013 438 1047 472
rect 1129 438 1163 472
rect 1235 438 1269 472
rect 1371 438 1405 472
rect 1507 438 1541 472
rect 1613 438 1647 472
rect 1749 438 1783 472
rect 1861 438 1895 472
rect 1967 438 2001 472
rect 2103 438 2137 472
rect 2239 438 2273 472
rect 2345 438 2379 472
rect 2481 438 2515 472
<< polycont >>
rect 1439 157 1473 191
rect 2171 157 2205 191
rect 415 171 449 205
rect 945 171 979 205
rect 1303 171 1337 205
rect 1681 171 1715 205
rect 2035 171 2069 205
rect 2413 171 2447 205
rect 1081 183 1115 217
rect 107 215 141 249
rect 203 216 237 250
rect 713 243 747 277
rect 809 243 843 277
rect 1899 243 1933 277
rect 617 263 651 297
rect 945 283 979 317
rect 1167 283 1201 317
rect 1303 283 1337 317
rect 1681 283 1715 317
rect 2035 283 2069 317
rect 2413 283 2447 317
rect 1439 332 1473 366
rect 1545 332 1579 366
rect 2171 332 2205 366
rect 2277 332 2311 366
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
rect 1129 17 1163 69
rect 1507 17 1541 69
rect 1861 17 1895 69
rect 2239 17 2273 69
rect 39 53 73 69
rect 271 53 305 69
rect 483 53 517 69
rect 877 53 911 69
rect 1013 53 1047 69
rect 1235 53 1269 69
rect 1371 53 1405 69
rect 1613 53 1647 69
rect 1749 53 1783 69
rect 1967 53 2001 69
rect 2103 53 2137 69
rect 2345 53 2379 69
rect 2481 53 2515 69
rect 39 103 73 438
rect 155 103 189 119
rect 271 103 305 413
rect 367 103 401 119
rect 579 103 613 119
rect 877 103 911 243
rect 1013 103 1047 438
rect 1129 103 1163 119
rect 1235 103 1269 243
rect 1371 103 1405 243
rect 1507 103 1541 119
rect 1613 103 1647 332
rect 1749 103 1783 243
rect 1861 103 1895 119
rect 1967 103 2001 243
rect 2103 103 2137 332
rect 2239 103 2273 119
rect 2345 103 2379 332
rect 2481 103 2515 243
rect 483 119 517 438
rect 945 119 979 171
rect 1303 119 1337 171
rect 1681 119 1715 171
rect 2035 119 2069 171
rect 2413 119 2447 171
rect 1439 141 1473 157
rect 2171 141 2205 157
rect 415 155 449 171
rect 1473 157 1541 191
rect 2205 157 2273 191
rect 305 171 415 205
rect 713 191 747 243
rect 1439 191 1473 207
rect 1507 191 1541 243
rect 1899 191 1933 243
rect 2171 191 2205 207
rect 2239 191 2273 332
rect 107 199 141 215
rect 203 200 237 216
rect 415 205 449 221
rect 945 205 979 221
rect 1303 205 1337 221
rect 1681 205 1715 221
rect 2035 205 2069 221
rect 2413 205 2447 221
rect 1081 217 1115 233
rect 809 227 843 243
rect 617 247 651 263
rect 203 250 237 266
rect 517 263 617 297
rect 651 263 667 297
rect 945 267 979 283
rect 1167 267 1201 283
rect 1303 267 1337 283
rect 1681 267 1715 283
rect 2035 267 2069 283
rect 2413 267 2447 283
rect 713 277 747 293
rect 809 277 843 332
rect 877 277 911 438
rect 1235 277 1269 438
rect 1371 277 1405 438
rect 1507 277 1541 316
rect 1749 277 1783 438
rect 1899 277 1933 293
rect 1967 277 2001 438
rect 2171 277 2205 332
rect 2481 277 2515 438
rect 1047 283 1167 317
rect 617 297 651 313
rect 1439 316 1473 332
rect 1507 316 1579 332
rect 2273 316 2277 366
rect 2277 316 2311 332
rect 945 317 979 413
rect 1167 317 1201 333
rect 1303 317 1337 413
rect 1681 317 1715 413
rect 2035 317 2069 413
rect 2413 317 2447 413
rect 1507 332 1545 366
rect 1439 366 1473 382
rect 1507 366 1579 382
rect 1613 366 1647 438
rect 2103 366 2137 438
rect 2171 366 2205 382
rect 2239 366 2311 382
rect 2345 366 2379 438
rect 155 422 189 438
rect 367 422 401 438
rect 579 422 613 438
rect 1129 422 1163 438
rect 1507 422 1541 438
rect 1861 422 1895 438
rect 2239 422 2273 438
rect 39 472 73 488
rect 155 472 189 527
rect 271 472 305 488
rect 367 472 401 527
rect 483 472 517 488
rect 579 472 613 527
rect 877 472 911 488
rect 1013 472 1047 488
rect 1129 472 1163 527
rect 1235 472 1269 488
rect 1371 472 1405 488
rect 1507 472 1541 527
rect 1613 472 1647 488
rect 1749 472 1783 488
rect 1861 472 1895 527
rect 1967 472 2001 488
rect 2103 472 2137 488
rect 2239 472 2273 527
rect 2345 472 2379 488
rect 2481 472 2515 488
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
rect 1303 85 1337 119
rect 1681 85 1715 119
rect 2035 85 2069 119
rect 2413 85 2447 119
rect 713 157 747 191
rect 1081 157 1115 191
rect 1899 157 1933 191
rect 107 243 141 277
rect 877 243 911 277
rect 1235 243 1269 277
rect 1371 243 1405 277
rect 1507 243 1541 277
rect 1749 243 1783 277
rect 1967 243 2001 277
rect 2171 243 2205 277
rect 2481 243 2515 277
rect 809 332 843 366
rect 1439 332 1473 366
rect 1613 332 1647 366
rect 2103 332 2137 366
rect 2239 332 2273 366
rect 2345 332 2379 366
rect 271 413 305 447
rect 945 413 979 447
rect 1303 413 1337 447
rect 1681 413 1715 447
rect 2035 413 2069 447
rect 2413 413 2447 447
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
rect 1291 79 1337 85
rect 1337 79 1349 88
rect 1669 79 1715 85
rect 1715 79 1727 88
rect 2023 79 2069 85
rect 2069 79 2081 88
rect 2401 79 2459 85
rect 471 85 483 119
rect 933 85 945 119
rect 1291 85 1303 119
rect 1669 85 1681 119
rect 2023 85 2035 119
rect 2401 85 2413 119
rect 2447 85 2459 119
rect 517 88 933 116
rect 979 88 1291 116
rect 1337 88 1669 116
rect 1715 88 2023 116
rect 2069 88 2401 116
rect 517 116 529 125
rect 979 116 991 125
rect 1337 116 1349 125
rect 1715 116 1727 125
rect 2069 116 2081 125
rect 471 119 517 125
rect 933 119 979 125
rect 1291 119 1337 125
rect 1669 119 1715 125
rect 2023 119 2069 125
rect 2401 119 2459 125
rect 698 148 704 200
rect 756 148 762 200
rect 1066 148 1072 200
rect 1124 148 1130 200
rect 1884 148 1890 200
rect 1942 148 1948 200
rect 2156 148 2162 200
rect 2214 148 2220 200
rect 793 160 982 188
rect 982 160 1010 246
rect 1238 160 1616 188
rect 1616 160 1644 246
rect 793 188 821 274
rect 1238 188 1266 237
rect 2174 200 2202 237
rect 92 234 98 286
rect 150 234 156 286
rect 862 234 868 286
rect 920 234 926 286
rect 1356 234 1362 286
rect 1414 234 1420 286
rect 1492 234 1498 286
rect 1550 234 1556 286
rect 1846 234 1852 286
rect 1904 234 1910 286
rect 1952 234 1958 286
rect 2010 234 2016 286
rect 2466 234 2472 286
rect 2524 234 2530 286
rect 1223 237 1281 243
rect 1737 237 1795 243
rect 2159 237 2217 243
rect 1223 243 1235 277
rect 1269 243 1281 277
rect 1737 243 1749 277
rect 1783 243 1795 277
rect 2159 243 2171 277
rect 2205 243 2217 277
rect 726 246 793 274
rect 982 246 1156 274
rect 1156 246 1184 335
rect 1616 246 1737 274
rect 726 274 754 323
rect 1223 277 1281 283
rect 1737 277 1795 283
rect 2159 277 2217 283
rect 1864 286 1892 335
rect 698 323 704 375
rect 756 323 762 375
rect 794 323 800 375
rect 852 323 858 375
rect 1598 323 1604 375
rect 1656 323 1662 375
rect 2224 323 2230 375
rect 2282 323 2288 375
rect 2330 323 2336 375
rect 2388 323 2394 375
rect 1427 326 1485 332
rect 2091 326 2149 332
rect 1427 332 1439 366
rect 1473 332 1485 366
rect 2091 332 2103 366
rect 2137 332 2149 366
rect 1156 335 1427 363
rect 1864 335 2091 363
rect 1427 366 1485 372
rect 2091 366 2149 372
rect 259 407 305 413
rect 305 407 317 416
rect 933 407 979 413
rect 979 407 991 416
rect 1291 407 1337 413
rect 1337 407 1349 416
rect 1669 407 1715 413
rect 1715 407 1727 416
rect 2023 407 2069 413
rect 2069 407 2081 416
rect 2401 407 2459 413
rect 259 413 271 447
rect 933 413 945 447
rect 1291 413 1303 447
rect 1669 413 1681 447
rect 2023 413 2035 447
rect 2401 413 2413 447
rect 2447 413 2459 447
rect 305 416 933 444
rect 979 416 1291 444
rect 1337 416 1669 444
rect 1715 416 2023 444
rect 2069 416 2401 444
rect 305 444 317 453
rect 979 444 991 453
rect 1337 444 1349 453
rect 1715 444 1727 453
rect 2069 444 2081 453
rect 259 447 305 453
rect 933 447 979 453
rect 1291 447 1337 453
rect 1669 447 1715 453
rect 2023 447 2069 453
rect 2401 447 2459 453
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
rect 704 148 756 200
rect 1072 148 1124 200
rect 1890 148 1942 200
rect 2162 148 2214 200
rect 98 234 150 286
rect 868 234 920 286
rect 1362 234 1414 286
rect 1498 234 1550 286
rect 1852 234 1904 286
rect 1958 234 2010 286
rect 2472 234 2524 286
rect 704 323 756 375
rect 800 323 852 375
rect 1604 323 1656 375
rect 2230 323 2282 375
rect 2336 323 2388 375
<< metal2 >>
rect 982 88 2174 116
rect 2174 88 2202 148
rect 982 116 1010 246
rect 698 148 704 200
rect 756 148 762 160
rect 1066 148 1072 200
rect 1124 148 1130 160
rect 1884 148 1890 200
rect 1942 148 1948 200
rect 2156 148 2162 200
rect 2214 148 2220 200
rect 756 160 982 188
rect 1124 160 1884 188
rect 756 188 762 200
rect 1124 188 1130 200
rect 92 234 98 286
rect 150 234 156 246
rect 862 234 868 286
rect 920 234 926 286
rect 1356 234 1362 286
rect 1414 234 1420 286
rect 1492 234 1498 286
rect 1550 234 1556 246
rect 1846 234 1852 286
rect 1904 234 1910 286
rect 1952 234 1958 286
rect 2010 234 2016 246
rect 2466 234 2472 286
rect 2524 234 2530 286
rect 150 246 862 274
rect 982 246 1356 274
rect 1550 246 1846 274
rect 2010 246 2466 274
rect 150 274 156 286
rect 1550 274 1556 286
rect 2010 274 2016 286
rect 698 323 704 375
rect 756 323 762 375
rect 794 323 800 375
rect 852 323 858 335
rect 1598 323 1604 375
rect 1656 323 1662 335
rect 2224 323 2230 375
rect 2282 323 2288 375
rect 2330 323 2336 444
rect 2388 323 2394 375
rect 852 335 1598 363
rect 1656 335 2224 363
rect 2319 335 2330 444
rect 852 363 858 375
rect 1656 363 1662 375
rect 716 375 744 416
rect 2336 375 2347 444
rect 716 416 2319 444
<< labels >>
flabel locali s 1081 183 1115 217 0 FreeSans 200 0 0 0 D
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
rlabel locali s 2103 295 2137 329 0 x1
rlabel locali s 2345 295 2379 329 0 x3
rlabel locali s 1371 295 1405 329 0 x4
rlabel locali s 1613 295 1647 329 0 x2
rlabel locali s 877 295 911 329 0 c
rlabel locali s 1967 295 2001 329 0 dn
rlabel locali s 1013 295 1047 329 0 dc
rlabel locali s 1235 295 1269 329 0 dp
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
