magic
tech sky130A
magscale 1 2
timestamp 1797455789
<< checkpaint >>
rect -1260 2087 3008 2396
rect -1298 -999 3046 2087
rect -1260 -1308 3008 -999
<< nwell >>
rect -38 261 1786 827
<< pwell >>
rect 0 888 1748 1088
rect 0 0 1748 200
<< scnmos >>
rect 123 911 153 1041
rect 215 911 245 1041
rect 307 911 337 1041
rect 399 911 429 1041
rect 491 911 521 1041
rect 873 957 903 1041
rect 965 957 995 1041
rect 1081 957 1111 1041
rect 1225 957 1255 1041
rect 123 47 153 131
rect 353 47 383 131
rect 465 47 495 131
rect 609 47 639 131
rect 725 47 755 131
rect 873 47 903 131
rect 1017 47 1047 131
rect 1133 47 1163 131
rect 1225 47 1255 131
rect 1503 47 1533 131
rect 1595 47 1625 131
<< scpmoshvt >>
rect 123 602 153 790
rect 215 602 245 790
rect 307 602 337 790
rect 399 602 429 790
rect 491 602 521 790
rect 873 602 903 730
rect 965 602 995 686
rect 1081 602 1111 686
rect 1225 602 1255 686
rect 123 369 153 497
rect 353 418 383 502
rect 465 418 495 502
rect 609 418 639 502
rect 725 418 755 502
rect 873 424 903 508
rect 1017 424 1047 508
rect 1133 424 1163 508
rect 1225 424 1255 508
rect 1503 413 1533 497
rect 1595 413 1625 497
<< ndiff >>
rect 67 989 123 1041
rect 67 955 75 989
rect 109 955 123 989
rect 67 911 123 955
rect 153 989 215 1041
rect 153 955 167 989
rect 201 955 215 989
rect 153 911 215 955
rect 245 989 307 1041
rect 245 955 259 989
rect 293 955 307 989
rect 245 911 307 955
rect 337 989 399 1041
rect 337 955 351 989
rect 385 955 399 989
rect 337 911 399 955
rect 429 989 491 1041
rect 429 955 443 989
rect 477 955 491 989
rect 429 911 491 955
rect 521 989 577 1041
rect 521 955 535 989
rect 569 955 577 989
rect 791 1012 873 1041
rect 791 978 799 1012
rect 833 978 873 1012
rect 791 957 873 978
rect 903 1012 965 1041
rect 903 978 917 1012
rect 951 978 965 1012
rect 903 957 965 978
rect 995 957 1081 1041
rect 1111 1012 1225 1041
rect 1111 978 1151 1012
rect 1185 978 1225 1012
rect 1111 957 1225 978
rect 1255 1012 1337 1041
rect 1255 978 1295 1012
rect 1329 978 1337 1012
rect 1255 957 1337 978
rect 521 911 577 955
rect 41 110 123 131
rect 41 76 49 110
rect 83 76 123 110
rect 41 47 123 76
rect 153 110 209 131
rect 153 76 167 110
rect 201 76 209 110
rect 153 47 209 76
rect 271 110 353 131
rect 271 76 279 110
rect 313 76 353 110
rect 271 47 353 76
rect 383 47 465 131
rect 495 110 609 131
rect 495 76 535 110
rect 569 76 609 110
rect 495 47 609 76
rect 639 47 725 131
rect 755 110 873 131
rect 755 76 799 110
rect 833 76 873 110
rect 755 47 873 76
rect 903 110 1017 131
rect 903 76 943 110
rect 977 76 1017 110
rect 903 47 1017 76
rect 1047 47 1133 131
rect 1163 110 1225 131
rect 1163 76 1177 110
rect 1211 76 1225 110
rect 1163 47 1225 76
rect 1255 110 1337 131
rect 1255 76 1295 110
rect 1329 76 1337 110
rect 1255 47 1337 76
rect 1421 110 1503 131
rect 1421 76 1429 110
rect 1463 76 1503 110
rect 1421 47 1503 76
rect 1533 110 1595 131
rect 1533 76 1547 110
rect 1581 76 1595 110
rect 1533 47 1595 76
rect 1625 110 1707 131
rect 1625 76 1665 110
rect 1699 76 1707 110
rect 1625 47 1707 76
<< pdiff >>
rect 67 747 123 790
rect 67 713 75 747
rect 109 713 123 747
rect 67 679 123 713
rect 67 645 75 679
rect 109 645 123 679
rect 67 602 123 645
rect 153 747 215 790
rect 153 713 167 747
rect 201 713 215 747
rect 153 679 215 713
rect 153 645 167 679
rect 201 645 215 679
rect 153 602 215 645
rect 245 747 307 790
rect 245 713 259 747
rect 293 713 307 747
rect 245 679 307 713
rect 245 645 259 679
rect 293 645 307 679
rect 245 602 307 645
rect 337 747 399 790
rect 337 713 351 747
rect 385 713 399 747
rect 337 679 399 713
rect 337 645 351 679
rect 385 645 399 679
rect 337 602 399 645
rect 429 747 491 790
rect 429 713 443 747
rect 477 713 491 747
rect 429 679 491 713
rect 429 645 443 679
rect 477 645 491 679
rect 429 602 491 645
rect 521 747 577 790
rect 521 713 535 747
rect 569 713 577 747
rect 521 679 577 713
rect 521 645 535 679
rect 569 645 577 679
rect 521 602 577 645
rect 791 717 873 730
rect 791 683 799 717
rect 833 683 873 717
rect 791 649 873 683
rect 791 615 799 649
rect 833 615 873 649
rect 791 602 873 615
rect 903 686 950 730
rect 903 661 965 686
rect 903 627 917 661
rect 951 627 965 661
rect 903 602 965 627
rect 995 602 1081 686
rect 1111 661 1225 686
rect 1111 627 1151 661
rect 1185 627 1225 661
rect 1111 602 1225 627
rect 1255 661 1337 686
rect 1255 627 1295 661
rect 1329 627 1337 661
rect 1255 602 1337 627
rect 791 502 873 508
rect 41 484 123 497
rect 41 450 49 484
rect 83 450 123 484
rect 41 416 123 450
rect 41 382 49 416
rect 83 382 123 416
rect 41 369 123 382
rect 153 484 209 497
rect 153 450 167 484
rect 201 450 209 484
rect 153 416 209 450
rect 271 477 353 502
rect 271 443 279 477
rect 313 443 353 477
rect 271 418 353 443
rect 383 418 465 502
rect 495 477 609 502
rect 495 443 535 477
rect 569 443 609 477
rect 495 418 609 443
rect 639 418 725 502
rect 755 480 873 502
rect 755 446 799 480
rect 833 446 873 480
rect 755 424 873 446
rect 903 480 1017 508
rect 903 446 943 480
rect 977 446 1017 480
rect 903 424 1017 446
rect 1047 424 1133 508
rect 1163 480 1225 508
rect 1163 446 1177 480
rect 1211 446 1225 480
rect 1163 424 1225 446
rect 1255 480 1337 508
rect 1255 446 1295 480
rect 1329 446 1337 480
rect 1255 424 1337 446
rect 1421 472 1503 497
rect 1421 438 1429 472
rect 1463 438 1503 472
rect 755 418 841 424
rect 153 382 167 416
rect 201 382 209 416
rect 153 369 209 382
rect 1421 413 1503 438
rect 1533 472 1595 497
rect 1533 438 1547 472
rect 1581 438 1595 472
rect 1533 413 1595 438
rect 1625 472 1707 497
rect 1625 438 1665 472
rect 1699 438 1707 472
rect 1625 413 1707 438
<< ndiffc >>
rect 75 955 109 989
rect 167 955 201 989
rect 259 955 293 989
rect 351 955 385 989
rect 443 955 477 989
rect 535 955 569 989
rect 799 978 833 1012
rect 917 978 951 1012
rect 1151 978 1185 1012
rect 1295 978 1329 1012
rect 49 76 83 110
rect 167 76 201 110
rect 279 76 313 110
rect 535 76 569 110
rect 799 76 833 110
rect 943 76 977 110
rect 1177 76 1211 110
rect 1295 76 1329 110
rect 1429 76 1463 110
rect 1547 76 1581 110
rect 1665 76 1699 110
<< pdiffc >>
rect 75 713 109 747
rect 75 645 109 679
rect 167 713 201 747
rect 167 645 201 679
rect 259 713 293 747
rect 259 645 293 679
rect 351 713 385 747
rect 351 645 385 679
rect 443 713 477 747
rect 443 645 477 679
rect 535 713 569 747
rect 535 645 569 679
rect 799 683 833 717
rect 799 615 833 649
rect 917 627 951 661
rect 1151 627 1185 661
rect 1295 627 1329 661
rect 49 450 83 484
rect 49 382 83 416
rect 167 450 201 484
rect 279 443 313 477
rect 535 443 569 477
rect 799 446 833 480
rect 943 446 977 480
rect 1177 446 1211 480
rect 1295 446 1329 480
rect 1429 438 1463 472
rect 167 382 201 416
rect 1547 438 1581 472
rect 1665 438 1699 472
<< poly >>
rect 123 1041 153 1067
rect 215 1041 245 1067
rect 307 1041 337 1067
rect 399 1041 429 1067
rect 491 1041 521 1067
rect 873 1041 903 1067
rect 965 1041 995 1067
rect 1081 1041 1111 1067
rect 1225 1041 1255 1067
rect 873 927 903 957
rect 861 911 915 927
rect 123 870 153 911
rect 215 870 245 911
rect 307 870 337 911
rect 399 870 429 911
rect 491 870 521 911
rect 609 872 663 888
rect 609 870 619 872
rect 123 840 619 870
rect 123 790 153 840
rect 215 790 245 840
rect 307 790 337 840
rect 399 790 429 840
rect 491 790 521 840
rect 609 838 619 840
rect 653 838 663 872
rect 861 877 871 911
rect 905 877 915 911
rect 861 861 915 877
rect 609 822 663 838
rect 873 730 903 861
rect 965 843 995 957
rect 1081 929 1111 957
rect 1225 929 1255 957
rect 1063 919 1129 929
rect 1063 885 1079 919
rect 1113 885 1129 919
rect 1063 875 1129 885
rect 1207 919 1273 929
rect 1207 885 1223 919
rect 1257 885 1273 919
rect 1207 875 1273 885
rect 953 827 1007 843
rect 953 793 963 827
rect 997 793 1007 827
rect 953 777 1007 793
rect 1063 785 1129 795
rect 965 686 995 777
rect 1063 751 1079 785
rect 1113 751 1129 785
rect 1063 741 1129 751
rect 1207 785 1273 795
rect 1207 751 1223 785
rect 1257 751 1273 785
rect 1207 741 1273 751
rect 1081 686 1111 741
rect 1225 686 1255 741
rect 123 576 153 602
rect 215 576 245 602
rect 307 576 337 602
rect 399 576 429 602
rect 491 576 521 602
rect 873 576 903 602
rect 965 576 995 602
rect 1081 576 1111 602
rect 1225 576 1255 602
rect 123 497 153 523
rect 353 502 383 528
rect 465 502 495 528
rect 609 502 639 528
rect 725 502 755 528
rect 873 508 903 534
rect 1017 508 1047 534
rect 1133 508 1163 534
rect 1225 508 1255 534
rect 1503 497 1533 523
rect 1595 497 1625 523
rect 123 271 153 369
rect 353 287 383 418
rect 465 381 495 418
rect 609 381 639 418
rect 447 371 513 381
rect 447 337 463 371
rect 497 337 513 371
rect 447 327 513 337
rect 591 371 657 381
rect 591 337 607 371
rect 641 337 657 371
rect 591 327 657 337
rect 341 271 395 287
rect 111 255 165 271
rect 111 221 121 255
rect 155 221 165 255
rect 341 237 351 271
rect 385 237 395 271
rect 465 285 495 327
rect 725 287 755 418
rect 873 387 903 424
rect 855 377 921 387
rect 855 343 871 377
rect 905 343 921 377
rect 855 333 921 343
rect 1017 291 1047 424
rect 465 255 639 285
rect 341 221 395 237
rect 111 205 165 221
rect 123 131 153 205
rect 353 131 383 221
rect 447 203 513 213
rect 447 169 463 203
rect 497 169 513 203
rect 447 159 513 169
rect 465 131 495 159
rect 609 131 639 255
rect 713 271 767 287
rect 713 237 723 271
rect 757 237 767 271
rect 713 221 767 237
rect 873 261 1047 291
rect 725 131 755 221
rect 873 219 903 261
rect 1133 227 1163 424
rect 1225 313 1255 424
rect 1213 297 1267 313
rect 1213 263 1223 297
rect 1257 263 1267 297
rect 1503 271 1533 413
rect 1595 355 1625 413
rect 1583 339 1637 355
rect 1583 305 1593 339
rect 1627 305 1637 339
rect 1583 289 1637 305
rect 1213 247 1267 263
rect 1491 255 1545 271
rect 861 203 915 219
rect 861 169 871 203
rect 905 169 915 203
rect 861 153 915 169
rect 1005 203 1059 219
rect 1005 169 1015 203
rect 1049 169 1059 203
rect 1005 153 1059 169
rect 1121 211 1175 227
rect 1121 177 1131 211
rect 1165 177 1175 211
rect 1121 161 1175 177
rect 873 131 903 153
rect 1017 131 1047 153
rect 1133 131 1163 161
rect 1225 131 1255 247
rect 1491 221 1501 255
rect 1535 221 1545 255
rect 1491 205 1545 221
rect 1503 131 1533 205
rect 1595 131 1625 289
rect 123 21 153 47
rect 353 21 383 47
rect 465 21 495 47
rect 609 21 639 47
rect 725 21 755 47
rect 873 21 903 47
rect 1017 21 1047 47
rect 1133 21 1163 47
rect 1225 21 1255 47
rect 1503 21 1533 47
rect 1595 21 1625 47
<< polycont >>
rect 619 838 653 872
rect 871 877 905 911
rect 1079 885 1113 919
rect 1223 885 1257 919
rect 963 793 997 827
rect 1079 751 1113 785
rect 1223 751 1257 785
rect 463 337 497 371
rect 607 337 641 371
rect 121 221 155 255
rect 351 237 385 271
rect 871 343 905 377
rect 463 169 497 203
rect 723 237 757 271
rect 1223 263 1257 297
rect 1593 305 1627 339
rect 871 169 905 203
rect 1015 169 1049 203
rect 1131 177 1165 211
rect 1501 221 1535 255
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1133 1105
rect 1167 1071 1225 1105
rect 1259 1071 1317 1105
rect 1351 1071 1409 1105
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1685 1105
rect 1719 1071 1748 1105
rect 75 989 109 1005
rect 75 867 109 955
rect 167 989 201 1071
rect 167 939 201 955
rect 259 989 293 1005
rect 29 833 109 867
rect 75 747 109 833
rect 259 867 293 955
rect 351 989 385 1071
rect 351 939 385 955
rect 443 989 477 1005
rect 443 867 477 955
rect 535 989 569 1071
rect 535 939 569 955
rect 799 1012 833 1028
rect 259 833 477 867
rect 75 679 109 713
rect 75 629 109 645
rect 167 747 201 763
rect 167 679 201 713
rect 167 577 201 645
rect 259 747 293 833
rect 259 679 293 713
rect 259 629 293 645
rect 351 747 385 763
rect 351 679 385 713
rect 351 577 385 645
rect 443 747 477 833
rect 619 872 653 888
rect 799 872 833 978
rect 917 1012 951 1071
rect 917 962 951 978
rect 1151 1012 1185 1028
rect 653 838 833 872
rect 871 911 905 927
rect 871 861 905 877
rect 1079 919 1113 935
rect 1079 869 1113 885
rect 619 822 653 838
rect 799 827 833 838
rect 963 827 997 843
rect 799 793 963 827
rect 443 679 477 713
rect 443 629 477 645
rect 535 747 569 763
rect 535 679 569 713
rect 535 577 569 645
rect 799 717 833 793
rect 963 777 997 793
rect 1079 785 1113 801
rect 1079 735 1113 751
rect 799 649 833 683
rect 799 599 833 615
rect 917 661 951 677
rect 49 484 83 500
rect 49 416 83 450
rect 49 119 83 382
rect 167 484 201 511
rect 917 577 951 627
rect 1151 661 1185 969
rect 1295 1012 1329 1028
rect 1223 919 1257 935
rect 1223 869 1257 885
rect 1223 785 1257 801
rect 1223 735 1257 751
rect 1151 611 1185 627
rect 1295 661 1329 978
rect 167 416 201 450
rect 167 366 201 382
rect 279 477 313 493
rect 535 477 569 511
rect 535 427 569 443
rect 799 480 833 496
rect 279 341 313 425
rect 121 255 155 293
rect 121 205 155 221
rect 233 307 313 341
rect 463 371 497 387
rect 607 371 641 387
rect 463 327 497 337
rect 233 177 267 307
rect 535 337 607 371
rect 351 271 385 287
rect 305 237 351 255
rect 305 221 385 237
rect 535 257 569 337
rect 607 321 641 337
rect 723 271 757 287
rect 535 203 569 223
rect 673 237 723 255
rect 673 221 757 237
rect 233 143 313 177
rect 447 169 463 203
rect 497 169 569 203
rect 49 60 83 76
rect 167 110 201 126
rect 167 17 201 76
rect 279 110 313 143
rect 279 60 313 76
rect 535 110 569 126
rect 535 17 569 76
rect 799 110 833 425
rect 943 480 977 496
rect 871 377 905 393
rect 871 327 905 343
rect 943 297 977 446
rect 1177 480 1211 511
rect 1177 430 1211 446
rect 1295 480 1329 627
rect 1223 297 1257 313
rect 943 263 1223 297
rect 871 203 905 219
rect 871 153 905 169
rect 799 60 833 76
rect 943 110 977 263
rect 1223 247 1257 263
rect 1015 203 1049 219
rect 1015 153 1049 169
rect 1131 211 1165 227
rect 1295 211 1329 446
rect 1165 177 1329 211
rect 1131 161 1165 177
rect 943 60 977 76
rect 1177 110 1211 126
rect 1177 17 1211 76
rect 1295 110 1329 177
rect 1295 60 1329 76
rect 1429 852 1463 1025
rect 1429 472 1463 818
rect 1665 1003 1699 1025
rect 1665 663 1699 969
rect 1429 339 1463 438
rect 1547 472 1581 511
rect 1547 422 1581 438
rect 1665 472 1699 629
rect 1593 339 1627 355
rect 1429 305 1593 339
rect 1429 119 1463 305
rect 1593 289 1627 305
rect 1501 255 1535 271
rect 1501 205 1535 221
rect 1429 60 1463 76
rect 1547 110 1581 126
rect 1547 17 1581 76
rect 1665 110 1699 425
rect 1665 60 1699 76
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
rect 1719 -17 1748 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
rect 949 1071 983 1105
rect 1041 1071 1075 1105
rect 1133 1071 1167 1105
rect 1225 1071 1259 1105
rect 1317 1071 1351 1105
rect 1409 1071 1443 1105
rect 1501 1071 1535 1105
rect 1593 1071 1627 1105
rect 1685 1071 1719 1105
rect 167 511 201 577
rect 1151 978 1185 1003
rect 1151 969 1185 978
rect 871 877 905 911
rect 1079 885 1113 919
rect 351 543 385 577
rect 1079 751 1113 785
rect 535 511 569 577
rect 1223 885 1257 919
rect 1223 751 1257 785
rect 917 543 951 577
rect 279 443 313 459
rect 279 425 313 443
rect 1177 511 1211 545
rect 799 446 833 459
rect 799 425 833 446
rect 121 293 155 327
rect 463 293 497 327
rect 535 223 569 257
rect 49 110 83 119
rect 49 85 83 110
rect 871 343 905 377
rect 871 169 905 203
rect 1015 169 1049 203
rect 1429 818 1463 852
rect 1665 969 1699 1003
rect 1665 629 1699 663
rect 1547 511 1581 545
rect 1665 438 1699 459
rect 1665 425 1699 438
rect 1429 110 1463 119
rect 1429 85 1463 110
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
<< metal1 >>
rect 0 1105 1748 1136
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1133 1105
rect 1167 1071 1225 1105
rect 1259 1071 1317 1105
rect 1351 1071 1409 1105
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1685 1105
rect 1719 1071 1748 1105
rect 0 1040 1748 1071
rect 1139 1003 1197 1009
rect 1139 1000 1151 1003
rect 874 972 1151 1000
rect 874 917 902 972
rect 1139 969 1151 972
rect 1185 969 1197 1003
rect 1653 1003 1711 1009
rect 1653 1000 1665 1003
rect 1139 963 1197 969
rect 1226 972 1665 1000
rect 1226 925 1254 972
rect 1653 969 1665 972
rect 1699 969 1711 1003
rect 1653 963 1711 969
rect 1067 919 1125 925
rect 859 911 917 917
rect 859 877 871 911
rect 905 877 917 911
rect 1067 885 1079 919
rect 1113 885 1125 919
rect 1067 879 1125 885
rect 1211 919 1269 925
rect 1211 885 1223 919
rect 1257 885 1269 919
rect 1211 879 1269 885
rect 859 871 917 877
rect 1082 849 1110 879
rect 1417 852 1475 858
rect 1417 849 1429 852
rect 1082 821 1429 849
rect 1226 791 1254 821
rect 1417 818 1429 821
rect 1463 818 1475 852
rect 1417 812 1475 818
rect 1067 785 1125 791
rect 1067 751 1079 785
rect 1113 751 1125 785
rect 1067 745 1125 751
rect 1211 785 1269 791
rect 1211 751 1223 785
rect 1257 751 1269 785
rect 1211 745 1269 751
rect 1082 660 1110 745
rect 1653 663 1711 669
rect 1653 660 1665 663
rect 1082 632 1665 660
rect 1653 629 1665 632
rect 1699 629 1711 663
rect 1653 623 1711 629
rect 0 577 1748 592
rect 0 511 167 577
rect 201 543 351 577
rect 385 543 535 577
rect 201 511 535 543
rect 569 543 917 577
rect 951 545 1748 577
rect 951 543 1177 545
rect 569 511 1177 543
rect 1211 511 1547 545
rect 1581 511 1748 545
rect 0 496 1748 511
rect 267 459 325 465
rect 267 425 279 459
rect 313 456 325 459
rect 787 459 845 465
rect 787 456 799 459
rect 313 428 799 456
rect 313 425 325 428
rect 267 419 325 425
rect 787 425 799 428
rect 833 425 845 459
rect 1653 459 1711 465
rect 1653 456 1665 459
rect 787 419 845 425
rect 874 428 1665 456
rect 874 383 902 428
rect 859 377 917 383
rect 859 343 871 377
rect 905 343 917 377
rect 115 327 161 339
rect 115 293 121 327
rect 155 324 161 327
rect 457 327 503 339
rect 859 337 917 343
rect 457 324 463 327
rect 155 296 463 324
rect 155 293 161 296
rect 115 281 161 293
rect 457 293 463 296
rect 497 293 503 327
rect 457 281 503 293
rect 529 257 575 269
rect 529 223 535 257
rect 569 223 575 257
rect 529 211 575 223
rect 37 119 95 125
rect 37 85 49 119
rect 83 116 95 119
rect 538 116 566 211
rect 1018 209 1046 428
rect 1653 425 1665 428
rect 1699 425 1711 459
rect 1653 419 1711 425
rect 859 203 917 209
rect 859 169 871 203
rect 905 169 917 203
rect 859 163 917 169
rect 1003 203 1061 209
rect 1003 169 1015 203
rect 1049 169 1061 203
rect 1003 163 1061 169
rect 83 88 566 116
rect 874 116 902 163
rect 1417 119 1475 125
rect 1417 116 1429 119
rect 874 88 1429 116
rect 83 85 95 88
rect 37 79 95 85
rect 1417 85 1429 88
rect 1463 85 1475 119
rect 1417 79 1475 85
rect 0 17 1748 48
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
rect 1719 -17 1748 17
rect 0 -48 1748 -17
<< labels >>
rlabel locali 305 221 339 255 0 D
port 2 nsew signal input
rlabel locali 673 221 707 255 0 SI
port 4 nsew signal input
rlabel locali 121 221 155 255 0 SE
port 3 nsew signal input
rlabel locali 1501 221 1535 255 0 CLK
port 1 nsew clock input
rlabel pwell 40 60 80 100 0 VNB
port 6 nsew ground bidirectional
rlabel metal1 0 -48 1748 48 0 VGND
port 5 nsew ground bidirectional
rlabel metal1 0 496 1748 592 0 VPWR
port 8 nsew power bidirectional
rlabel nwell 40 520 80 560 0 VPB
port 7 nsew power bidirectional
rlabel locali 305 833 339 867 0 Q
port 9 nsew signal output
rlabel locali 29 833 63 867 0 SO
port 10 nsew signal output
rlabel pwell 40 988 80 1028 0 VNB
port 6 nsew ground bidirectional
rlabel metal1 0 1040 1748 1136 0 VGND
port 5 nsew ground bidirectional
rlabel locali 960 320 960 320 0 m1
rlabel locali 1312 320 1312 320 0 m2
rlabel locali 1168 808 1168 808 0 s1
rlabel locali 816 728 816 728 0 s2
<< properties >>
string FIXED_BBOX 0 0 1748 1088
string LEFclass CORE
string LEFsite ogle2h
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1748 838
string MASKHINTS_NSDM 0 885 1748 1126 0 -38 1748 203
string MASKHINTS_PSDM 0 271 1748 817
<< end >>
