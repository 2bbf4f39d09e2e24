magic
tech sky130A
magscale 1 2
timestamp 1797557907
<< checkpaint >>
rect -1260 2087 2456 2396
rect -1298 -999 2494 2087
rect -1260 -1308 2456 -999
<< nwell >>
rect -38 261 1234 827
<< pwell >>
rect 0 888 1196 1088
rect 0 0 1196 200
<< scnmos >>
rect 80 957 110 1041
rect 175 911 205 1041
rect 261 911 291 1041
rect 347 911 377 1041
rect 433 911 463 1041
rect 519 911 549 1041
rect 605 911 635 1041
rect 703 957 733 1041
rect 796 957 826 1041
rect 891 957 921 1041
rect 1086 949 1116 1041
rect 86 47 116 167
rect 190 47 220 167
rect 285 47 315 167
rect 408 47 438 131
rect 513 47 543 131
rect 599 47 629 131
rect 796 47 826 131
rect 891 47 921 131
rect 981 47 1011 131
rect 1079 47 1109 177
<< scpmoshvt >>
rect 80 591 110 675
rect 175 591 205 791
rect 261 591 291 791
rect 347 591 377 791
rect 433 591 463 791
rect 519 591 549 791
rect 605 591 635 791
rect 703 591 733 675
rect 796 591 826 675
rect 891 591 921 710
rect 1086 591 1116 719
rect 86 336 116 497
rect 190 336 220 497
rect 285 297 315 497
rect 408 413 438 497
rect 513 369 543 497
rect 599 369 629 497
rect 796 378 826 497
rect 891 413 921 497
rect 981 413 1011 497
rect 1079 297 1109 497
<< ndiff >>
rect 27 1012 80 1041
rect 27 978 35 1012
rect 69 978 80 1012
rect 27 957 80 978
rect 110 1029 175 1041
rect 110 995 121 1029
rect 155 995 175 1029
rect 110 957 175 995
rect 125 911 175 957
rect 205 989 261 1041
rect 205 955 216 989
rect 250 955 261 989
rect 205 911 261 955
rect 291 1029 347 1041
rect 291 995 302 1029
rect 336 995 347 1029
rect 291 911 347 995
rect 377 1021 433 1041
rect 377 987 388 1021
rect 422 987 433 1021
rect 377 911 433 987
rect 463 1029 519 1041
rect 463 995 474 1029
rect 508 995 519 1029
rect 463 911 519 995
rect 549 1021 605 1041
rect 549 987 560 1021
rect 594 987 605 1021
rect 549 911 605 987
rect 635 1029 703 1041
rect 635 995 646 1029
rect 680 995 703 1029
rect 635 957 703 995
rect 733 957 796 1041
rect 826 1021 891 1041
rect 826 987 837 1021
rect 871 987 891 1021
rect 826 957 891 987
rect 921 1012 974 1041
rect 921 978 932 1012
rect 966 978 974 1012
rect 921 957 974 978
rect 1033 1008 1086 1041
rect 1033 974 1041 1008
rect 1075 974 1086 1008
rect 635 911 688 957
rect 1033 949 1086 974
rect 1116 1029 1169 1041
rect 1116 995 1127 1029
rect 1161 995 1169 1029
rect 1116 949 1169 995
rect 27 101 86 167
rect 27 67 35 101
rect 69 67 86 101
rect 27 47 86 67
rect 116 93 190 167
rect 116 59 127 93
rect 161 59 190 93
rect 116 47 190 59
rect 220 47 285 167
rect 315 131 365 167
rect 1026 131 1079 177
rect 315 93 408 131
rect 315 59 326 93
rect 360 59 408 93
rect 315 47 408 59
rect 438 47 513 131
rect 543 93 599 131
rect 543 59 554 93
rect 588 59 599 93
rect 543 47 599 59
rect 629 110 682 131
rect 629 76 640 110
rect 674 76 682 110
rect 629 47 682 76
rect 741 110 796 131
rect 741 76 749 110
rect 783 76 796 110
rect 741 47 796 76
rect 826 106 891 131
rect 826 72 837 106
rect 871 72 891 106
rect 826 47 891 72
rect 921 47 981 131
rect 1011 93 1079 131
rect 1011 59 1034 93
rect 1068 59 1079 93
rect 1011 47 1079 59
rect 1109 93 1162 177
rect 1109 59 1120 93
rect 1154 59 1162 93
rect 1109 47 1162 59
<< pdiff >>
rect 125 675 175 791
rect 27 650 80 675
rect 27 616 35 650
rect 69 616 80 650
rect 27 591 80 616
rect 110 637 175 675
rect 110 603 121 637
rect 155 603 175 637
rect 110 591 175 603
rect 205 776 261 791
rect 205 742 216 776
rect 250 742 261 776
rect 205 708 261 742
rect 205 674 216 708
rect 250 674 261 708
rect 205 640 261 674
rect 205 606 216 640
rect 250 606 261 640
rect 205 591 261 606
rect 291 705 347 791
rect 291 671 302 705
rect 336 671 347 705
rect 291 637 347 671
rect 291 603 302 637
rect 336 603 347 637
rect 291 591 347 603
rect 377 708 433 791
rect 377 674 388 708
rect 422 674 433 708
rect 377 640 433 674
rect 377 606 388 640
rect 422 606 433 640
rect 377 591 433 606
rect 463 713 519 791
rect 463 679 474 713
rect 508 679 519 713
rect 463 645 519 679
rect 463 611 474 645
rect 508 611 519 645
rect 463 591 519 611
rect 549 776 605 791
rect 549 742 560 776
rect 594 742 605 776
rect 549 708 605 742
rect 549 674 560 708
rect 594 674 605 708
rect 549 640 605 674
rect 549 606 560 640
rect 594 606 605 640
rect 549 591 605 606
rect 635 705 688 791
rect 635 671 646 705
rect 680 675 688 705
rect 841 675 891 710
rect 680 671 703 675
rect 635 637 703 671
rect 635 603 646 637
rect 680 603 703 637
rect 635 591 703 603
rect 733 591 796 675
rect 826 637 891 675
rect 826 603 837 637
rect 871 603 891 637
rect 826 591 891 603
rect 921 668 974 710
rect 921 634 932 668
rect 966 634 974 668
rect 921 591 974 634
rect 1033 706 1086 719
rect 1033 672 1041 706
rect 1075 672 1086 706
rect 1033 638 1086 672
rect 1033 604 1041 638
rect 1075 604 1086 638
rect 1033 591 1086 604
rect 1116 637 1169 719
rect 1116 603 1127 637
rect 1161 603 1169 637
rect 1116 591 1169 603
rect 27 468 86 497
rect 27 434 35 468
rect 69 434 86 468
rect 27 400 86 434
rect 27 366 35 400
rect 69 366 86 400
rect 27 336 86 366
rect 116 485 190 497
rect 116 451 127 485
rect 161 451 190 485
rect 116 417 190 451
rect 116 383 127 417
rect 161 383 190 417
rect 116 336 190 383
rect 220 336 285 497
rect 235 297 285 336
rect 315 485 408 497
rect 315 451 326 485
rect 360 451 408 485
rect 315 413 408 451
rect 438 413 513 497
rect 315 297 365 413
rect 463 369 513 413
rect 543 484 599 497
rect 543 450 554 484
rect 588 450 599 484
rect 543 416 599 450
rect 543 382 554 416
rect 588 382 599 416
rect 543 369 599 382
rect 629 484 682 497
rect 629 450 640 484
rect 674 450 682 484
rect 629 416 682 450
rect 629 382 640 416
rect 674 382 682 416
rect 629 369 682 382
rect 741 455 796 497
rect 741 421 749 455
rect 783 421 796 455
rect 741 378 796 421
rect 826 477 891 497
rect 826 443 837 477
rect 871 443 891 477
rect 826 413 891 443
rect 921 413 981 497
rect 1011 485 1079 497
rect 1011 451 1034 485
rect 1068 451 1079 485
rect 1011 417 1079 451
rect 1011 413 1034 417
rect 826 378 876 413
rect 1026 383 1034 413
rect 1068 383 1079 417
rect 1026 297 1079 383
rect 1109 485 1162 497
rect 1109 451 1120 485
rect 1154 451 1162 485
rect 1109 417 1162 451
rect 1109 383 1120 417
rect 1154 383 1162 417
rect 1109 349 1162 383
rect 1109 315 1120 349
rect 1154 315 1162 349
rect 1109 297 1162 315
<< ndiffc >>
rect 35 978 69 1012
rect 121 995 155 1029
rect 216 955 250 989
rect 302 995 336 1029
rect 388 987 422 1021
rect 474 995 508 1029
rect 560 987 594 1021
rect 646 995 680 1029
rect 837 987 871 1021
rect 932 978 966 1012
rect 1041 974 1075 1008
rect 1127 995 1161 1029
rect 35 67 69 101
rect 127 59 161 93
rect 326 59 360 93
rect 554 59 588 93
rect 640 76 674 110
rect 749 76 783 110
rect 837 72 871 106
rect 1034 59 1068 93
rect 1120 59 1154 93
<< pdiffc >>
rect 35 616 69 650
rect 121 603 155 637
rect 216 742 250 776
rect 216 674 250 708
rect 216 606 250 640
rect 302 671 336 705
rect 302 603 336 637
rect 388 674 422 708
rect 388 606 422 640
rect 474 679 508 713
rect 474 611 508 645
rect 560 742 594 776
rect 560 674 594 708
rect 560 606 594 640
rect 646 671 680 705
rect 646 603 680 637
rect 837 603 871 637
rect 932 634 966 668
rect 1041 672 1075 706
rect 1041 604 1075 638
rect 1127 603 1161 637
rect 35 434 69 468
rect 35 366 69 400
rect 127 451 161 485
rect 127 383 161 417
rect 326 451 360 485
rect 554 450 588 484
rect 554 382 588 416
rect 640 450 674 484
rect 640 382 674 416
rect 749 421 783 455
rect 837 443 871 477
rect 1034 451 1068 485
rect 1034 383 1068 417
rect 1120 451 1154 485
rect 1120 383 1154 417
rect 1120 315 1154 349
<< poly >>
rect 80 1041 110 1067
rect 175 1041 205 1067
rect 261 1041 291 1067
rect 347 1041 377 1067
rect 433 1041 463 1067
rect 519 1041 549 1067
rect 605 1041 635 1067
rect 703 1041 733 1067
rect 796 1041 826 1067
rect 891 1041 921 1067
rect 1086 1041 1116 1067
rect 80 871 110 957
rect 175 871 205 911
rect 261 871 291 911
rect 347 871 377 911
rect 433 889 463 911
rect 421 873 475 889
rect 421 871 431 873
rect 80 841 431 871
rect 80 675 110 841
rect 175 791 205 841
rect 261 791 291 841
rect 347 791 377 841
rect 421 839 431 841
rect 465 839 475 873
rect 421 823 475 839
rect 519 871 549 911
rect 605 889 635 911
rect 703 889 733 957
rect 796 935 826 957
rect 784 919 838 935
rect 591 873 645 889
rect 591 871 601 873
rect 519 841 601 871
rect 433 791 463 823
rect 519 791 549 841
rect 591 839 601 841
rect 635 839 645 873
rect 591 823 645 839
rect 687 873 741 889
rect 687 839 697 873
rect 731 839 741 873
rect 784 885 794 919
rect 828 885 838 919
rect 784 869 838 885
rect 687 823 741 839
rect 891 827 921 957
rect 605 791 635 823
rect 703 675 733 823
rect 796 797 921 827
rect 1086 849 1116 949
rect 1086 833 1153 849
rect 990 809 1044 825
rect 990 808 1000 809
rect 796 675 826 797
rect 963 775 1000 808
rect 1034 775 1044 809
rect 963 759 1044 775
rect 1086 799 1109 833
rect 1143 799 1153 833
rect 1086 783 1153 799
rect 963 755 993 759
rect 891 725 993 755
rect 891 710 921 725
rect 1086 719 1116 783
rect 80 565 110 591
rect 175 565 205 591
rect 261 565 291 591
rect 347 565 377 591
rect 433 565 463 591
rect 519 565 549 591
rect 605 565 635 591
rect 703 565 733 591
rect 86 497 116 523
rect 190 497 220 523
rect 285 497 315 523
rect 408 497 438 523
rect 513 497 543 523
rect 599 497 629 523
rect 796 497 826 591
rect 891 497 921 591
rect 1086 565 1116 591
rect 981 497 1011 523
rect 1079 497 1109 523
rect 86 321 116 336
rect 190 321 220 336
rect 86 291 220 321
rect 408 325 438 413
rect 402 309 456 325
rect 86 255 129 291
rect 285 265 315 297
rect 402 275 412 309
rect 446 275 456 309
rect 513 293 543 369
rect 75 239 129 255
rect 281 249 335 265
rect 402 259 456 275
rect 501 277 555 293
rect 75 205 85 239
rect 119 205 129 239
rect 75 189 129 205
rect 173 239 239 249
rect 173 205 189 239
rect 223 205 239 239
rect 173 195 239 205
rect 281 215 291 249
rect 325 215 335 249
rect 501 243 511 277
rect 545 243 555 277
rect 501 227 555 243
rect 281 199 335 215
rect 390 203 456 213
rect 86 167 116 189
rect 190 167 220 195
rect 285 167 315 199
rect 390 169 406 203
rect 440 169 456 203
rect 390 159 456 169
rect 408 131 438 159
rect 513 131 543 227
rect 599 176 629 369
rect 796 363 826 378
rect 698 338 826 363
rect 671 333 826 338
rect 671 322 740 333
rect 671 288 681 322
rect 715 308 740 322
rect 715 288 725 308
rect 891 291 921 413
rect 671 272 725 288
rect 796 261 921 291
rect 981 265 1011 413
rect 1079 265 1109 297
rect 796 176 826 261
rect 971 249 1025 265
rect 599 146 826 176
rect 875 203 929 219
rect 875 169 885 203
rect 919 169 929 203
rect 971 215 981 249
rect 1015 215 1025 249
rect 971 199 1025 215
rect 1067 249 1121 265
rect 1067 215 1077 249
rect 1111 215 1121 249
rect 1067 199 1121 215
rect 875 153 929 169
rect 599 131 629 146
rect 796 131 826 146
rect 891 131 921 153
rect 981 131 1011 199
rect 1079 177 1109 199
rect 86 21 116 47
rect 190 21 220 47
rect 285 21 315 47
rect 408 21 438 47
rect 513 21 543 47
rect 599 21 629 47
rect 796 21 826 47
rect 891 21 921 47
rect 981 21 1011 47
rect 1079 21 1109 47
<< polycont >>
rect 431 839 465 873
rect 601 839 635 873
rect 697 839 731 873
rect 794 885 828 919
rect 1000 775 1034 809
rect 1109 799 1143 833
rect 412 275 446 309
rect 85 205 119 239
rect 189 205 223 239
rect 291 215 325 249
rect 511 243 545 277
rect 406 169 440 203
rect 681 288 715 322
rect 885 169 919 203
rect 981 215 1015 249
rect 1077 215 1111 249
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
rect 1167 1071 1196 1105
rect 121 1029 155 1071
rect 29 1012 69 1028
rect 29 978 35 1012
rect 302 1029 336 1071
rect 121 979 155 995
rect 216 989 250 1005
rect 29 650 69 978
rect 302 979 336 995
rect 388 1021 422 1037
rect 388 957 422 987
rect 474 1029 508 1071
rect 474 979 508 995
rect 560 1021 594 1037
rect 216 867 250 955
rect 363 923 422 957
rect 560 945 594 987
rect 646 1029 680 1071
rect 646 979 680 995
rect 837 1021 871 1037
rect 1127 1029 1161 1071
rect 932 1012 966 1028
rect 871 987 896 1005
rect 837 971 896 987
rect 363 867 397 923
rect 517 911 732 945
rect 794 919 828 935
rect 212 833 397 867
rect 216 776 250 833
rect 363 789 397 833
rect 431 873 465 889
rect 517 873 551 911
rect 697 873 731 911
rect 465 839 551 873
rect 585 839 601 873
rect 635 839 662 873
rect 431 823 465 839
rect 517 805 551 839
rect 363 755 422 789
rect 517 776 594 805
rect 517 771 560 776
rect 216 708 250 742
rect 29 616 35 650
rect 29 604 69 616
rect 35 600 69 604
rect 121 637 155 653
rect 121 577 155 603
rect 216 640 250 674
rect 216 590 250 606
rect 302 705 336 721
rect 302 637 336 671
rect 302 577 336 603
rect 388 708 422 755
rect 628 789 662 839
rect 794 869 828 885
rect 697 823 731 839
rect 862 835 896 971
rect 837 801 896 835
rect 837 789 871 801
rect 628 755 871 789
rect 388 640 422 674
rect 388 590 422 606
rect 474 713 508 729
rect 474 645 508 679
rect 155 511 161 545
rect 474 577 508 611
rect 560 708 594 742
rect 560 640 594 674
rect 560 590 594 606
rect 646 705 680 721
rect 646 637 680 671
rect 646 577 680 603
rect 837 637 871 755
rect 837 587 871 603
rect 932 668 966 978
rect 1041 1008 1075 1024
rect 1127 979 1161 995
rect 1041 919 1075 974
rect 1041 825 1075 885
rect 1000 809 1075 825
rect 1034 775 1075 809
rect 1000 759 1075 775
rect 1109 833 1167 867
rect 1143 799 1167 833
rect 1109 765 1167 799
rect 121 485 161 511
rect 35 468 69 484
rect 121 468 127 485
rect 35 400 69 434
rect 310 451 326 485
rect 360 455 508 485
rect 360 451 474 455
rect 127 417 161 451
rect 554 484 588 511
rect 554 416 588 450
rect 127 367 161 383
rect 195 367 446 401
rect 35 333 69 366
rect 195 333 229 367
rect 17 299 229 333
rect 17 117 51 299
rect 85 239 119 255
rect 189 239 223 299
rect 283 249 339 323
rect 412 309 446 367
rect 554 366 588 382
rect 640 484 674 500
rect 837 477 871 493
rect 640 416 674 450
rect 640 338 674 382
rect 749 455 783 477
rect 412 259 446 275
rect 489 277 545 323
rect 119 205 137 222
rect 173 205 189 239
rect 223 205 239 239
rect 283 221 291 249
rect 325 221 339 249
rect 489 243 511 277
rect 489 221 545 243
rect 640 322 715 338
rect 640 288 681 322
rect 640 272 715 288
rect 85 189 137 205
rect 291 199 325 215
rect 406 203 440 219
rect 103 161 137 189
rect 397 169 406 187
rect 397 161 440 169
rect 103 127 440 161
rect 17 101 69 117
rect 17 67 35 101
rect 35 51 69 67
rect 111 59 127 93
rect 161 59 177 93
rect 213 85 247 127
rect 474 93 508 127
rect 640 110 674 272
rect 310 59 326 93
rect 360 59 508 93
rect 554 93 588 109
rect 640 60 674 76
rect 749 161 783 421
rect 837 287 871 443
rect 932 333 966 634
rect 1041 706 1075 759
rect 1041 638 1075 672
rect 1041 588 1075 604
rect 1127 637 1161 653
rect 1127 577 1161 603
rect 1034 485 1068 511
rect 1034 417 1068 451
rect 1034 367 1068 383
rect 1120 485 1154 501
rect 1120 417 1154 451
rect 1120 349 1154 383
rect 932 315 1120 333
rect 1154 315 1179 341
rect 932 299 1179 315
rect 749 110 783 127
rect 749 60 783 76
rect 817 253 871 287
rect 817 106 851 253
rect 981 249 1015 299
rect 1077 249 1111 265
rect 885 203 919 219
rect 965 215 981 249
rect 1015 215 1031 249
rect 1077 177 1111 215
rect 885 153 919 169
rect 953 143 1111 177
rect 953 106 987 143
rect 817 72 837 106
rect 871 72 987 106
rect 1034 93 1068 109
rect 1145 93 1179 299
rect 127 17 161 59
rect 554 17 588 59
rect 1104 59 1120 93
rect 1154 59 1179 93
rect 1034 17 1068 59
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
rect 1167 -17 1196 17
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
rect 121 511 155 577
rect 794 885 828 919
rect 302 543 336 577
rect 474 543 508 577
rect 1041 885 1075 919
rect 554 511 588 545
rect 646 543 680 577
rect 474 421 508 455
rect 749 421 783 455
rect 681 288 715 322
rect 474 127 508 161
rect 1034 511 1068 545
rect 1127 543 1161 577
rect 749 127 783 161
rect 885 169 919 203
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
<< metal1 >>
rect 0 1105 1196 1136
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
rect 1167 1071 1196 1105
rect 0 1040 1196 1071
rect 788 919 834 931
rect 788 885 794 919
rect 828 916 834 919
rect 1035 919 1081 931
rect 1035 916 1041 919
rect 828 888 1041 916
rect 828 885 834 888
rect 788 873 834 885
rect 1035 885 1041 888
rect 1075 885 1081 919
rect 1035 873 1081 885
rect 0 577 1196 592
rect 0 511 121 577
rect 155 543 302 577
rect 336 543 474 577
rect 508 545 646 577
rect 508 543 554 545
rect 155 511 554 543
rect 588 543 646 545
rect 680 545 1127 577
rect 680 543 1034 545
rect 588 511 1034 543
rect 1068 543 1127 545
rect 1161 543 1196 577
rect 1068 511 1196 543
rect 0 496 1196 511
rect 468 455 514 467
rect 468 421 474 455
rect 508 452 514 455
rect 743 455 789 467
rect 743 452 749 455
rect 508 424 749 452
rect 508 421 514 424
rect 468 409 514 421
rect 743 421 749 424
rect 783 421 789 455
rect 743 409 789 421
rect 675 322 721 334
rect 675 288 681 322
rect 715 288 721 322
rect 675 284 721 288
rect 675 276 916 284
rect 684 256 916 276
rect 888 215 916 256
rect 879 203 925 215
rect 468 161 514 173
rect 468 127 474 161
rect 508 158 514 161
rect 743 161 789 173
rect 743 158 749 161
rect 508 130 749 158
rect 508 127 514 130
rect 468 115 514 127
rect 743 127 749 130
rect 783 127 789 161
rect 879 169 885 203
rect 919 169 925 203
rect 879 157 925 169
rect 743 115 789 127
rect 0 17 1196 48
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
rect 1167 -17 1196 17
rect 0 -48 1196 -17
<< labels >>
rlabel locali 305 221 339 255 0 D
port 2 nsew signal input
rlabel locali 305 289 339 323 0 D
port 2 nsew signal input
rlabel locali 489 221 523 255 0 SI
port 4 nsew signal input
rlabel locali 489 289 523 323 0 SI
port 4 nsew signal input
rlabel locali 213 85 247 119 0 SE
port 3 nsew signal input
rlabel locali 397 153 431 187 0 SE
port 3 nsew signal input
rlabel pwell 40 60 80 100 0 VNB
port 6 nsew ground bidirectional
rlabel metal1 0 -48 1196 48 0 VGND
port 5 nsew ground bidirectional
rlabel metal1 0 496 1196 592 0 VPWR
port 8 nsew power bidirectional
rlabel nwell 40 520 80 560 0 VPB
port 7 nsew power bidirectional
rlabel locali 834 180 834 180 0 m1
rlabel locali 1060 316 1060 316 0 m2
rlabel locali 1133 833 1167 867 0 CLK
port 1 nsew clock input
rlabel locali 1133 765 1167 799 0 CLK
port 1 nsew clock input
rlabel locali 213 833 247 867 0 Q
port 9 nsew signal output
rlabel locali 305 833 339 867 0 Q
port 9 nsew signal output
rlabel locali 29 969 63 1003 0 SO
port 10 nsew signal output
rlabel locali 29 833 63 867 0 SO
port 10 nsew signal output
rlabel pwell 40 988 80 1028 0 VNB
port 6 nsew ground bidirectional
rlabel metal1 0 1040 1196 1136 0 VGND
port 5 nsew ground bidirectional
rlabel locali 854 688 854 688 0 s1
rlabel locali 534 828 534 828 0 s2
<< properties >>
string FIXED_BBOX 0 0 1196 1088
string LEFclass CORE
string LEFsite ogle2h
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 250 1196 838
string MASKHINTS_NPC 1089 779 1196 893
string MASKHINTS_NSDM 0 885 1196 1126 0 -38 1196 203
string MASKHINTS_PSDM 0 271 1196 817
<< end >>
