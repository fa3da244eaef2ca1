[recheck]
